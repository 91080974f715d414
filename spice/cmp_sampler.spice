* bottom-plate sampler
* vip is the top plate of the inn capacitor: shorting the bottom plates moves each top plate
* against its own input, so vip rises when inp rises above inn

.subckt cmp_sampler vdd vss inp inn vcm top topb trk trkb sh shb vip vim
xcm vim bp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF, for kT/C
xcp vip bn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ matched to xcm

* top-plate reset
xtopm vim top vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, because narrow devices barely pass vcm at ss_cold
xtopp vip top vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xtopm
xtopmp vim topb vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ pulls a plate kicked above vcm back, where the nfet has almost no overdrive at ss_cold
xtoppp vip topb vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to xtopmp
xdumm vim topb vim vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy, takes back the switch's injection and feedthrough
xdump vip topb vip vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xdumm
xdummp vim top vim vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy of xtopmp
xdumpp vip top vip vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xdummp

* bottom-plate track
xtrkpn bp trk inp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ wide, the bottom plate settles in the track phase even in the ss_cold dead band near vdd/2
xtrkpp bp trkb inp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ covers inputs near vdd
xtrknn bn trk inn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ matched to the inp side
xtrknp bn trkb inn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ matched to the inp side

* bottom-plate short
xshn bp sh bn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts the series 15 fF of the floating plates in a few ns at ss_cold
xshp bp shb bn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ covers a shorted level near vdd
.ends cmp_sampler
