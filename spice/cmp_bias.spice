* replica bias of the top-plate reset level

.subckt cmp_bias vdd vss vcm
xr vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=145 $ about 8 uA at 1.8 V, inside the 10 uA share
xdiode vcm vcm rt vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one fifth of an input device, same length
xtail rt vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one tenth of the latch tail, the same density
xdecap vss vcm vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.5 pF, holds vcm while the pair draws its channel charge
.ends cmp_bias
