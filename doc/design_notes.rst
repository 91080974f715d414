Design notes
============

Failures met while the macro was designed, each with its cause and its fix.
Figures are from schematic runs named with each note.

DC sweeps under HSPICE compatibility
------------------------------------

The snm bench did not finish one DC sweep of the whole macro at ff_hot in 11
minutes when run by signoff, while the same deck ran a sweep in about 80 s by
hand. signoff's start-up file selects ngspice's HSPICE compatibility mode
(``ngbehavior=hsa``). In that mode ngspice used the SPARSE solver and took
about 160 Newton iterations a DC point on the whole macro (6,922 iterations
for 41 points at ff_hot), against about 5 without it. With tight tolerances
both modes give the same bare-cell curve to the last printed digit, so the
mode changes convergence, not the models. The whole-macro benches start
ngspice with the project's own start-up file, spice/ngspice/.spiceinit,
which differs from signoff's only in that mode. nf is 1 on every device, so
the rule on nf against w that the mode asserts for the kit does not apply.

Default solver on the whole macro
---------------------------------

Without a solver option ngspice used SPARSE, at 36 ms a transient point on the
whole macro. ``.option klu`` halved that (17 to 28 ms a point in the pattern
bench's writes and quiet spans at tt). Every whole-macro deck asks for KLU.
The comparator's noise bench does not, because KLU breaks .noise.

Read butterfly at sf_cold
-------------------------

The snm bench failed at sf_cold with "the curves leave 4 lobes". At -40 C,
1.62 V and slow NMOS with fast PMOS the read curve's slope through the trip
point is close to -1, so the bare cell's mirrored curves cross three times
there, leaving slivers of 1.3 mV between the two real lobes of 336 mV. The
SNM routine now drops every run of the rotated difference whose peak is within
its 2% span tolerance, wherever it lies, and merges what remains. A
known-answer test with a loop gain under one at the trip point was added.

Co-simulation ports wider than 32 bits
--------------------------------------

ngspice hung after the operating point with probe_ctrl's 87 lines on one
output port of the co-simulation wrapper. Icarus's shim moves each port as one
32-bit word. The wrapper now has three 29-bit output ports, which d_cosim
fills in order with the top bit first.

Co-simulation model path
------------------------

With a missing .vvp file ngspice prints "Unable to open input file" and runs on
with every array line at 0, and ngspice lowers the case of the path in
sim_args. The whole-macro benches that run ngspice themselves reach the model
through a link in a lower-case temporary folder, and fail when build/rtl has no
model.

Four-edge configuration budget
------------------------------

The worst change, from one opened row to another, takes four line steps
(sense off, cuts closed, new cut open, sense on). A sequencer that acted only
on the registered configuration finished on the fifth edge. The sequencer now
turns off every sense, force and wordline line and precharges every bitline on
the edge that registers a new configuration, so the worst case ends on the
fourth edge.

Trim also cancels the cal path drop
-----------------------------------

Trimming with vdd/2 forced through the cal path against vref = vdd/2 sets the
comparator to trip at the sensed level less the path drop at vdd/2, so the
comparator then disagreed with the voltmeter by that drop, and the refine
window of the tester's test probe ran out. The trim step reads the voltmeter
at vdd/2 and the refine step centres its window on the reading plus that drop
and takes the drop off the result.

Cost of a dynamic read
----------------------

A read by open, read, close and idle with four cfg_clk edges each took about
1,100 time points and 68 s at tt, because each edge restarts ngspice's time
step at the ramp corners and the line edges. The pattern bench gives each step
only the edges that probe_ctrl's sequencer needs (read from idle three,
idle two, write two), goes from idle to read directly, and runs at the
default relative tolerance of 1e-3, since it judges logic levels. A read then
took about 500 points.

Faster measure settings
-----------------------

Cutting the measure bench's voltmeter levels (50 mV coarse steps, 5 mV steps
within 30 mV of each corner), its settling wait (2 us) and its refined points
(one a corner), with a 1 us largest time step, gave a left curve that folded
back in the rotated frame at tt, so no SNM came out. The settings that met
the row (25 mV coarse steps, 5 mV within 40 mV of each corner, 4 us settling,
200 ns largest step, two refined points a corner) were restored. That run took
37 minutes.

Floating top plates at the tail's turn-on
-----------------------------------------

With the latch's tail turned on after the bottom plates were shorted, the input
pair took its channel charge from top plates that had almost no capacitance to
ground. The gates drooped 0.19 V and a decision took over 50 ns. The tail now
turns on after the top plates are released but while the track switches still
drive the bottom plates.

Top-plate switch at ss_cold
---------------------------

Narrow NMOS top-plate switches could not pass the replica level of about
0.78 V with a 1.62 V gate at ss_cold, and a top plate sat at 2.3 V. The
switches are now 8/0.3, where the wider device has a lower threshold, the
replica's density keeps the level at or below 0.78 V at ss_cold, and the input
pair is 10/0.35 to carry its current at that level.

Kick on the sense node at the sampling instant
----------------------------------------------

With the tail turning on before the top plates were released, the 20 kOhm
sense node was disturbed while it was being sampled, which gave offsets of
0.3 mV that depended on the previous decision. The rising edge now releases the
top plates, turns the tail on, opens the track switches, shorts the bottom
plates and releases the latch, in that order.

Top plates knocked off at ss_cold
---------------------------------

Feedthrough of the top switches and the droop at tail turn-on, about 90 mV,
left the bottom plates 0.1 V away from the input at ss_cold. Half-size dummy
switches, 2.6 fF from tailon to each top plate, and track switches widened to
6 um for the dead band near vdd/2 removed it.

Trim offset that moved with the sign bit
----------------------------------------

Shared NAND drivers gave the idle trim lines a pull-up that changed with the
sign bit, which moved the offset by 0.12 to 0.5 mV. Each control line now has
its own NOR and inverter, scaled with the units on the line.

Comparator bench tolerance
--------------------------

A relative tolerance of 1e-4 moved the trip point of a single trim code by up
to 0.2 mV, so the comparator's Python benches run at 6e-5. KLU gives no .noise
output, so the noise deck uses the sparse solver.

Dynamic reads at ss_cold (open)
-------------------------------

In the CI run of the pattern bench, 57 of 128 bits were wrong at ss_cold and
every one was a stored 1 read as 0. With 20 ns of tracking after sense turns
on, the cell-size sense TG and the column and pad TGs do not lift the buses,
the sense node and the 100 fF sampler past vdd/2 from a low start; this is the
dead band of design review R6 at -40 C and 1.62 V. No fix is in yet: a longer
track phase inside the 200 ns window, a precharge of the sense path to vdd/2
before sense turns on, and wider column and pad TGs are the candidates. The
row stands in signoff/pending.

Zeros of the swept column at tt (open)
--------------------------------------

In the same run, 4 bits were wrong at tt: the stored zeros of column 6 in the
first pattern, read as ones right after the read_snm sweep of row 3, column 6
that ends at vdd with the column force buses left there. The other columns and
the second pattern read correctly, and the same bench reads 0 bits wrong at
ff_hot, fs_hot and sf_cold. The cause is not found yet; the bench prints each
miss for the next run.

Memory of the long transients
-----------------------------

In the CI run the pattern bench at tt was killed by the kernel for want of
memory, with five pattern runs and the measure bench in flight. A session of
the shared library grows by about 50 kB a time point (130 MB for 2,500 points
in a check at tt), so a pattern run of 70,000 points reached 4.3 GB. Each
pattern now runs in a process of its own, one after the other, which also
suits the co-simulated logic, since Icarus cannot be loaded twice in one
process, and signoff runs six runs at once. Where the growth comes from is not
found yet; ngspice's esave none did not change it.

Write SNM at ff_hot and fs_hot
------------------------------

The snm bench gave a write SNM error of 2.54% at ff_hot and 2.72% at fs_hot,
over the 2% stretch row, while read and hold stayed under 0.3%. A write-mode
sweep at fs_hot that saved the cell's own il, q, ir and qb, both bitlines and
the array returns split the error into its terms. Taken from the cell's own
nodes, the write SNM was already 2.52% under the bare cell's, and the path and
cal subtraction added only 0.2%. The low bitline sat at up to 11 mV, because
the 8 um write pull-down of col_io held it against the forced cell's pull-up
through the pass gate, while blb and the array returns moved by under 1 mV.
The pull-downs are now 32 um, with their gate drivers four times wider. The
same sweep then gave 1.19% at fs_hot and 1.50% at ff_hot (schematic, run
by hand outside signoff at 125 C, 1.62 and 1.98 V).

Finger count of the column TGs
------------------------------

The first col_tg tile drew each 4.2 um TG device as five fingers of 0.84 um.
Magic writes every finger as a device of its own, and ngspice holds a model
card for each, so the drop bench with that tile extracted (46 devices a tile
against the schematic's 14) peaked at 2.53 GB in ngspice at fs_hot, against
2.24 GB with the schematic, over the 2.5 GB that a run may take
(``signoff sim signoff/col_tg.toml drop --corner fs_hot``, with and without
``--schematic``). Each TG device is now one 4.2 um finger with its gate along
the tile's height, which gives the schematic's widths, junction areas and TG
device count. The tile grew from 16.3 um to 22.1 um in height, and the same
run peaked at 2.31 GB in the whole sign-off run of signoff/col_tg.toml.

Raw drop of the schematic sweep (open)
--------------------------------------

At fs_hot the drop bench gives 0.478 % on the schematic and 0.234 % on the
extracted tile, with identical TG devices in both. In the schematic run the
cal sweep passes 0.78 V with the sense node 7.74 mV above the force level, the
unselected columns' qb buses 7.76 mV above it and every column force bus
1.98 mV above it. In the extracted run, and in a single DC point at 0.78 V
solved after the same first sweep with either netlist, every bus sits within
0.03 mV of the force level and the two netlists agree to 1 uV (probe decks
made from the bench's own, with every bus saved along both sweeps). The schematic sweep has therefore
landed on another DC solution. Which element holds it is not found yet, so the
row's worst figure depends on the path of the sweep. The row is met either way.

First drawings against the kit's rules
--------------------------------------

Each of these was found by signoff's drc or lvs check on a first drawing and
fixed in the device code or the cell.

.. list-table::
   :header-rows: 1

   * - check
     - seen in
     - cause
     - fix
   * - licon.9 and licon.14 (Magic)
     - a first TG test cell
     - Magic counts a substrate tap as P diffusion, so a poly contact needs
       0.235 um to it, as to a pfet
     - gate pads keep 0.235 um from every tap
   * - npc.2
     - resistor pieces 0.21 um apart
     - each piece's nitride cut left 0.02 um to the next
     - Canvas.finish merges nitride cut across gaps under 0.27 um
   * - poly.9 (Magic)
     - cmp_bias
     - Magic wants 0.48 um from a precision resistor to other poly, and the
       gate spine was 0.4 um away
     - the spine moved to 0.495 um
   * - licon.8a (Magic)
     - cmp_bias gate spine
     - the end contacts on the poly bar had 0.05 um of poly beyond them
     - 0.08 um at the bar's ends
   * - met1.2, met2.2
     - col_tg
     - two vias of one net 0.12 um apart on a narrower track left a notch
     - vias of one net on a track keep 0.14 um, or share one pad
   * - ct.4
     - col_tg
     - an mcon at a rail lay beyond the end of the tap's li
     - li under every rail contact
   * - lvs: vdd and vss shorted
     - cmp_sr
     - the met1 straps over both taps ran the whole height and met the other
       rail
     - each strap stops 0.14 um short of the other rail
   * - nwell.1
     - cmp_sr
     - the well around the end of the well tap was 0.65 um wide
     - one well rectangle covers the pfets and the tap to the cell's end
   * - li.3, npc.2
     - cmp_sr
     - gate pads in the gap sat 0.157 um diagonally from the nfet strips'
       li, and staggered pads' nitride cuts 0.16 um apart
     - the pad columns moved right by 20 nm, and one nitride cut covers
       every pad of a stack
   * - met1.2, met2.2
     - cmp_sampler
     - the bp and bn vias on the two strips of the short switch were
       0.11 um apart across the axis
     - pads narrow along x on those vias
   * - capm.11 (Magic)
     - cmp_latch
     - the met3 from the feedthrough MIMs' plates down to the tail gate ran
       0.35 um beside a capm; met3 joined to the plate counts as unrelated
       once it leaves the 0.14 um round the capm
     - the drop moved to 1.45 um from the capm
   * - met3.2, met1.2
     - cmp_latch
     - outm's and outp's met3 crossings 0.7 um apart with 0.49 um via pads;
       a crossing via 0.1 um below an output strip left a notch
     - risers 0.42 um from the axis, crossings set by the strips
   * - li.3, ct.2
     - cmp_phase
     - with 1 um nfet lanes the strips' li came within 0.13 um of the gate
       pads diagonally; a port's via on a 0.55 um strip sat 0.18 um from the
       next pad's mcon
     - pad columns 0.37 um from the lanes, and every tapped strip 0.9 um
   * - met1.2
     - cmp_phase
     - a gate's stub to its track passed 0.125 um under the next gate's via
       pad
     - gate vias with met1 pads narrow along y and met2 pads narrow along x
   * - met2.2
     - cmp_trim
     - two gate vias of one net 0.43 um apart on one track left a notch
     - tracks as wide as the vias' pads
   * - lvs: devices wired differently
     - cmp_trim
     - the line drops took the mirror's sign the wrong way round, so every
       P line landed on the Q capacitors and the other way round
     - the sign fixed in the drawing script; LVS then matched
   * - capm.11 (Magic), met3.2
     - comparator
     - the via stacks between the sampler's gate lines and the phase
       generator stood 0.9 um from a dummy MIM; out's met3 came 0.16 um
       from the vss trunk
     - the stacks 1.39 um from the capm, out's met4 step 1.2 um from the
       trunk

Leaves of a hierarchical cell in LVS
------------------------------------

A scratch cell placing the drawn cmp_bias and cmp_sr, with a schematic that
instantiates the two, failed LVS in two ways. With only the parent's file as
its schematic, signoff found no .subckt of the leaves. With the leaves'
committed files added, it refused the schematic because of the estimated wire
loads (``cw`` lines), which are ideal capacitors. Listing the leaves' files in
the parent's ``schematic`` key, with the wire loads left out, matched. The
comparator's configuration, signoff/sense_amp.toml, lists its leaves' files
that way, and the wire loads come out of spice/ once the comparator's layout
carries that wiring.

Tracks in the trim driver rows
------------------------------

The first draw of cmp_trim stopped with no met2 track free for ap0: the NOR
outputs sit on the nfet side only, which left them three tracks, and longer
nets had taken those first. Nets now take their tracks in the order of how
few are open to them, and a strip on one side may carry its li out across the
gap to a track there. Every row then routed.

Systematic offset of the drawn comparator
-----------------------------------------

The first extraction gave an offset at code 0 of -3.45 mV at tt against
+1.11 mV on the schematic (``signoff sim signoff/sense_amp.toml trimsweep
--corner tt``, extracted and schematic). eval's met3 ran from the left
half's reset gates to the right edge, so it crossed outp's outer track and
not outm's, and outp had 0.32 fF more to eval than outm. The sampler's sh and
shb lines ran over the bn side only (0.26 fF more from shb to bn than to bp),
and p had 0.6 fF more wiring than q in the latch. eval, tailon and every gate
line of the sampler now run from edge to edge of their cells, and the pair's
two diffusions stand 1.2 um apart so that q's strips face open field as p's
do. The same run then gave -1.17 mV. Which of the three changes moved it
most was not run apart. The remaining 0.56 fF between p and q is suspected to
come from the pair's outer strips, which face the tail and open field.

Wrong-way steps of the trim sweep at ss_cold (open)
---------------------------------------------------

On the extracted comparator the trimsweep bench found three wrong-way steps
at ss_cold, between codes -113 and -107 (the largest 0.40 mV), and one of
2 uV at sf_cold (``signoff run -j 2 signoff/sense_amp.toml``). The schematic
sweep at ss_cold found none. Codes -111 to -106 bisected one at a time on the
extracted comparator at ss_cold, 13 decisions each, rose monotonically by 0.24
to 0.34 mV a code and lay up to 0.57 mV from the sweep's readings (a probe
bench through ``signoff sim`` of a scratch configuration). The array is
therefore monotonic there, and the sweep's reading of the split against its
code-0 curve is suspected to be the error at these far codes. trim_step is
met either way, but snm_probe's trim_monotonic row will see the same readings
once the extracted comparator is simulated there.
