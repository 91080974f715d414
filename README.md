# SNM probe

The SNM probe is a static-noise-margin test-structure macro for a SKY130
reliability and total-ionizing-dose test chip. It measures the read, hold and
write SNM of 6T cells in place, inside an 8 x 8 array, by transmission-gate
direct access with cut half-cell feedback: each cell's loop is opened by two
transmission gates, both half-cell inputs are forced from the force pin, and one
half-cell output is read at the sense node through row, column and pad-side TG
levels. A cal cell in each column shares the same path, so the tester can
subtract the path drop. The sense node is read with a voltmeter on the sense
pin, or by a sampled StrongARM comparator against vref, whose offset is trimmed
by a capacitive array on its integrating nodes. The trim bits are pins.

The macro is hand-written SPICE on the kit's nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, with probe_ctrl in SystemVerilog. The tester
code (trim search, SNM routine, cal subtraction) is the Python package
snmtester, which drives either the simulated macro through ngspice's shared
library or, through the same interface, a bench instrument. The datasheet is
doc/datasheet.rst.

## Block diagram

```
 force pin -- pad TG -- global force bus -- column force TG (x8) -- column force bus -- force TGs of the row
                                                                          |
                                      probe cell: sram6t with cut TGs (loop opened per row), 8 x 8, and a cal row
                                                                          |
 sense pin -- pin TG -- sense node -- half mux -- global q, qb -- column sense TGs (x8) -- column q, qb -- sense TGs
                           |
                           v
       bottom-plate sampler -- StrongARM latch (trim array on P and Q) -- SR latch -- out pin
                ^                       ^
            vref pin           replica bias (top-plate level)

 probe_ctrl (SystemVerilog) -- row drivers (cut, force, sense, wordline), column drivers (select, precharge, write)
```

## Results

Figures from one run of `bash .ci/run` on a clean clone (`signoff run
signoff/snm_probe.toml`), all on the schematic: no block is drawn yet. That run
ended in SIGNOFF FAIL, because function_corners was not yet on the list of open
items and its tt run was killed for want of memory; since then the pattern
bench runs each pattern in a process of its own and signoff runs six runs at
once. The tt figure of function_corners is from the same bench run alone with
`signoff sim` at tt before that change, and the run took 80 minutes against the
30-minute aim. The sampler's complementary top-plate reset came after that run.
The function_corners figures are from `signoff sim` of the pattern bench at each
corner after it, and the comparator figures that it moves were run again at tt
and ss_cold (trimsweep also at the other three corners); doc/design_notes.rst
gives them before and after. "Typical" is tt, 1.8 V, 27 C; "worst" is the worst over the five corners
of the limits file (tt, ss_cold, ff_hot, sf_cold, fs_hot), and over the mismatch
seeds where the row draws them. Error and offset figures are magnitudes.

| row | limit | typical | worst (corner) | bench |
|---|---|---|---|---|
| snm_read_error | 5 % at most | 0.006 % | 0.20 % (fs_hot) | snm |
| snm_hold_error | 5 % at most | 0.027 % | 0.16 % (fs_hot) | snm |
| snm_write_error | 5 % at most | 0.61 % | 2.72 % (fs_hot) | snm |
| snm_*_error_2pct (stretch) | 2 % at most | as above | write misses: 2.54 % (ff_hot), 2.72 % (fs_hot) | snm |
| raw_drop, at 125 C | 1 % of vdd at most | 0.044 % | 0.48 % (fs_hot) | drop |
| offset_trimmed, 27 C and 1.8 V, 8 seeds | 2 mV at most | 0.72 mV | 0.72 mV (tt); 0.68 mV at ss_cold; the other corners not re-run | trim |
| offset_held, -40 and 125 C by 1.62 and 1.98 V, 4 seeds | 5 mV at most | 2.94 mV | 2.97 mV (ss_cold, -40 C, 1.62 V); the other corners not re-run | trim |
| offset_untrimmed (reported), 8 seeds | none | 9.51 mV | 9.51 mV (tt); 8.70 mV at ss_cold; the other corners not re-run | trim |
| trim_range_positive | 30 mV at least | 66.0 mV | 51.4 mV (sf_cold) | trimsweep |
| trim_range_negative | 30 mV at least | 66.1 mV | 50.7 mV (ss_cold) | trimsweep |
| trim_step | 2 mV at most | 0.82 mV | 1.88 mV (ss_cold) | trimsweep |
| trim_monotonic | 0 at most | 0 | 0 | trimsweep |
| input_noise (estimate from .noise and kT/C) | 1 mV rms at most | 0.48 mV | 0.42 mV at ss_cold; the other corners not re-run (0.59 mV at ff_hot before) | noise |
| supply_current, 10 MHz decisions | 50 uA at most | 17.9 uA | typical only | current |
| function_typical (measure.read_error_pct) | 5 % at most | 0.083 % (66 decisions) | typical only | measure |
| function_corners (pattern.bit_errors) | 0 at most | 0 bits | 0 bits at every corner | pattern |
| logic_bench (failures) | 0 at most | 0 | no corners | logic_tb |
| logic_reset (unknowns after reset) | 0 at most | 0 | no corners | logic_tb |
| model_agreement | 1 point at most | 0.072 points (`signoff sim` at tt: model 0.091 %, transistors 0.019 % on read) | typical only | model |
| flow_violations, flow_setup_*, flow_hold_* | 0, or 0 ns slack at least | 0 violations; setup 0.137 ns slow, 2.740 ns fast; hold 1.028 ns slow, 0.241 ns fast (routed, extracted, `signoff sim` of the flow bench) | slow and fast Liberty corners | flow |

Rows that are not met or not built stand in signoff/pending with their reason.

col_tg is drawn (doc/layout.rst). `signoff run signoff/col_tg.toml` holds
raw_drop on the whole macro with col_tg extracted and the other blocks as
schematics, and ended in SIGNOFF PASS in 7 minutes (two runs at once): worst
0.234 % at fs_hot, at 125 C, extracted. The comparator is drawn too, and
`signoff run -j 2 signoff/sense_amp.toml` ended in SIGNOFF PASS in 26 minutes:
trim_step at most 1.04 mV (ff_hot) on the extracted comparator, 0.78 mV at tt.
Its trimsweep and trim figures on the extracted netlist are in doc/layout.rst.
The whole-macro benches of snm_probe.toml still simulate both cells'
schematics.

The bare cell's SNM at typical (the snm bench) is 705 mV hold, 417 mV read
and 667 mV write.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the
project's machines and is not part of this repository. It runs every bench
of signoff/snm_probe.toml at the corners and limits of the locked
signoff/snm_probe.limits.toml. Only its last line, SIGNOFF PASS, is a
sign-off. SIGNOFF OPEN means that everything that failed is on the list of open
items, signoff/pending, which the test command prints.

## Set-up on a fresh machine

The main job, the whole tester sequence on the transistors at typical (trim
through the cal path, write a row, read SNM with the comparator refining the
square's corners, cal subtraction):

    make setup measure

`make layout` draws the core into build/gds, with the klayout module of
the tools' Python ($PYTHON_EXE). `make layout-check` runs DRC, LVS and
extraction on the drawn leaves and check cells.

The tests of the measurement code, then `signoff run` on each configuration:

    make setup check

`make setup` puts numpy, pytest and matplotlib (for the plots in doc/) in
build/venv. ngspice 45 with its shared library and the Icarus co-simulation
plug-in, Icarus Verilog, Yosys, OpenROAD with its flow scripts under FLOW_HOME
and the sky130A kit under PDK_ROOT are expected on the machine; .ci/run checks
for them. `make flow` takes probe_ctrl through the OpenROAD flow alone. `make
bench BENCH=snm CORNER=ss_cold` runs one bench at one corner.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: sram6t, probe_cell, cal_cell, probe_row, cal_row, row_driver, col_tg, col_io, pad_tg, the comparator's blocks, snm_core and snm_probe |
| rtl/ | probe_ctrl and its co-simulation wrapper |
| tb/ | the self-checking logic bench of probe_ctrl |
| flow/ | configuration, constraints and corner report of probe_ctrl in the stock OpenROAD flow |
| benches/ | the benches of signoff/snm_probe.toml |
| snmtester/ | the tester package |
| tests/ | tests of the measurement code; tests/cases holds their inputs, tests/faults the planted faults |
| doc/ | datasheet, design review, design notes, the error model's records and their generator |
