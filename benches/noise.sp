comparator input noise from .noise at the integration-phase operating point
* ngspice has no periodic noise analysis, and its devices are silent in a transient, so this is
* an estimate: the latch's noise comes from .noise with the latch held at the levels it passes
* through while it integrates, weighted by the integration window, and the sampler adds kT/C
.include $ROOT/spice/comparator.spice
* the held latch and trim array are the schematic leaves, since the drawn comparator is flat
.include $ROOT/spice/cmp_latch.spice
.include $ROOT/spice/cmp_trim.spice
* KLU gives no .noise output in ngspice 45, so this deck runs on the sparse solver
.options klu=0
.csparam vsupply={vdd}

* the comparator deciding twice, 5 mV above and below inn
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 50
vinp inps 0 pwl(0 {0.5*vdd+5m} 102n {0.5*vdd+5m} 103n {0.5*vdd-5m})
rinp inps inp 20k
cinp inp 0 0.3p
vinn inns 0 {0.5*vdd}
rinn inns inn 1k
xdut vdd 0 clk inp inn 0 0 0 0 0 0 0 0 out comparator
cout out 0 20f

* the latch held in its integration phase: gates at their common mode, p and q held by
* sources whose currents are the output, outp and outm still at vdd
vgate gcm 0 dc 0.6
vnin gp gcm dc 0 ac 1
vgm gm gcm dc 0
vhp ph 0 dc 1.4
vhq qh 0 dc 1.4
xheld vdd 0 vdd vdd gp gm ph qh vdd vdd cmp_latch
xheldtrim vdd 0 ph qh 0 0 0 0 0 0 0 0 cmp_trim
hp np 0 vhp 1
hq nq 0 vhq 1

* one sampling capacitor alone, for its value at this corner
vcs cs 0 dc 0 ac 1
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.control
set num_threads=1

tran 0.1n 200n

* integration from the latch release to the outputs' common mode at 0.8 vdd, near where the
* pfet pair turns on, in the first decision
let half = vsupply/2
let regen = 0.8*vsupply
let cm = (v(xdut.outp) + v(xdut.outm))/2
meas tran t_eval when v(xdut.eval)=$&half rise=1
meas tran t_end when cm=$&regen fall=1
let integration = t_end - t_eval
let t_mid = (t_eval + t_end)/2
meas tran gate_mid find v(xdut.vip) at=$&t_mid
meas tran gatem_mid find v(xdut.vim) at=$&t_mid
meas tran p_mid find v(xdut.p) at=$&t_mid
meas tran q_mid find v(xdut.q) at=$&t_mid

* attenuation from the inputs to the gates, at the release of each decision
let diff_p = v(xdut.vip) - v(xdut.vim)
meas tran split_up find diff_p when v(xdut.eval)=$&half rise=1
meas tran split_down find diff_p when v(xdut.eval)=$&half rise=2
let attenuation = (split_up - split_down)/10m

let gate_level = (gate_mid + gatem_mid)/2
let hold_level = (p_mid + q_mid)/2
let decisions = 2
let time_points = length(time)
print integration attenuation gate_level hold_level decisions time_points
echo "integration_s = $&integration" > noise_levels.txt
echo "attenuation = $&attenuation" >> noise_levels.txt
alter vgate dc = $&gate_level
alter vhp dc = $&hold_level
alter vhq dc = $&hold_level

ac lin 1 1meg 1meg
let sampling_cap = mag(i(vcs))/(2*pi*1meg)
print sampling_cap
echo "sampling_cap_f = $&sampling_cap" >> noise_levels.txt

noise v(np,nq) vnin dec 20 100k 100g
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
