Design notes
============

Failures met while the macro was designed, each with its cause and its fix.
Figures are from schematic runs named with each note.

DC sweeps under HSPICE compatibility
------------------------------------

The snm bench did not finish one DC sweep of the whole macro at ff_hot in 11
minutes when run by signoff, while the same deck ran a sweep in about 80 s by
hand. signoff's start-up file selects ngspice's HSPICE compatibility mode
(``ngbehavior=hsa``), and in that mode ngspice took about 160 Newton
iterations a DC point on the whole macro (6,922 iterations for 41 points at
ff_hot), against about 5 without it. In that mode ngspice solves each point
of a DC sweep from a cold start, with junction initial values, unless the
circuit holds an event-driven (XSPICE) instance, in which case each point
starts from the last. On a diode test deck the sweep took 2,510 iterations in
the mode, 1,188 without it and 1,014 in the mode with an ``adc_bridge`` from
ground added. On the whole macro at tt (signoff's start-up lines, one hold
sweep of the force from 0 to 0.3 V in 5 mV steps, schematic) the sweep took
11,918 iterations and 395 s without the bridge and 379 iterations with it.

A line added through the ``init`` key of the ``[spice]`` section does change
the mode: ``unset ngbehavior`` after signoff's lines gave ``(-2)**3`` as +8 in
place of the mode's -8. The mode is kept all the same, because the kit's
models need it. Drain currents of nfet_01v8 at the ss and ff corners differ
between the two modes in some bins: at ss, -40 C, 0.9 V gate and 0.1 V drain
by 2.6 % for w=6.72 l=0.25 and 3.3 % for w=1.68 l=0.25, and by up to 24 % in
weak inversion, while tt, sf and fs, the l=0.15 devices, pfet_01v8,
res_high_po_0p35 and cap_mim_m3_1 agree to 1e-8 (model runs of single devices
at tight tolerances). The mismatch sections also draw other samples for the
same seed without the mode. Every ngspice run of the project therefore keeps
signoff's start-up lines, and every DC deck of the whole macro carries a bridge
from ground (``WARM_START`` in benches/macro.py) to keep the warm-started
sweep. The cost stands in signoff/pending.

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

After a 1 ns force edge ngspice restarts from a step of picoseconds, so a
voltmeter reading with 4 us of settling took about 48 time points. A force
source that slews over 100 ns and a largest step of 500 ns took about 21, and
the readings agreed within 1 uV away from the trip point and within 1.8 mV at
it, where the sense pin is still about 18 mV from its final level after 4 us
(reading runs at tt, schematic). The settling is counted from the middle of
the edge.

Two cuts failed at tt with "left curve folds back in the rotated frame". Taking
the 25 mV coarse readings into the final curve mixed readings that had not
settled after a 25 mV step near the trip point with the 5 mV ones. With one
refined level a square corner (curves.txt of that run), the refined level at
1.300 V lay 2.6 mV under the voltmeter curve, the comparator's residual offset,
while the next level of the fine grid was only 1.7 mV away. Both cuts were
dropped. With the slewing force source, the 500 ns step and two refined levels
a corner, read_error_pct was 0.0913 % against 0.0833 % before, in 56,655 time
points against 67,157 (tt, schematic).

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
memory. A session of the shared library grew by about 50 kB a time point, so a
pattern run of 70,000 points reached 4.3 GB. Short runs of the tester deck at
tt, with the comparator deciding every 100 ns, each with one suspect removed,
gave the same growth without the co-simulated logic (nodes driven by fixed
sources) and without the external sources (pulse sources), while one ``tran``
to the end, with no stop or breakpoint, grew by 16 MB over 6,431 points. On a
200-node RC ladder the cause showed directly: ngspice keeps the deck's
``.save`` lines as debug entries, like ``stop when``, and the session's
``delete all`` before each advance removed them before the transient began, so
ngspice then stored every node of the macro at every point. The session now
deletes only its own stops, by number from ``status``. The same whole-macro
run then grew by 1.3 MB over 5,537 points, from 1,571 MB after loading.
