* StrongARM latch, NMOS input
* tailon rises after the top switches open but while trk still drives the bottom plates and eval
* still holds p and q, so the pair takes its channel charge from the sources and not from floating
* plates, and the kick on the sense node settles before the next sample

.subckt cmp_latch vdd vss tailon eval vip vim p q outp outm
xtail tail tailon vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ carries both input devices at the replica density with under 20 mV drop

xinp p vip tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 3.5 um2, 3 mV sigma at the gates, short for current at a vcm the top switches still pass at ss_cold
xinm q vim tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matched to xinp

xnm outm outp p vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum to keep its mismatch under the pair's after integration gain
xnp outp outm q vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xnm
xpm outm outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet mismatch is the larger, so 1 um2
xpp outp outm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xpm

xrp p eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds p near vdd while the pair conducts before eval
xrq q eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xrp
xrm outm eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ recharges outm
xrpo outp eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xrm

* the tailon edge gives back to the top plates about the charge the pair's channel takes from them
xcfp vip tailon sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcfm vim tailon sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends cmp_latch
