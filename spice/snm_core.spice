* analog top of the SNM probe: array, cal row, drivers, column and pad TGs, comparator
* the array lines are the control flops' outputs, 1 = function on

.subckt snm_core vdd vss vdd_cell force sense vref clk out trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ cut0 frc0 sns0 wl0 cut1 frc1 sns1 wl1 cut2 frc2 sns2 wl2
+ cut3 frc3 sns3 wl3 cut4 frc4 sns4 wl4 cut5 frc5 sns5 wl5
+ cut6 frc6 sns6 wl6 cut7 frc7 sns7 wl7 cut8 frc8 sns8 cfrc0
+ csns0 pbl0 pblb0 wbl0 wblb0 cfrc1 csns1 pbl1 pblb1 wbl1 wblb1 cfrc2
+ csns2 pbl2 pblb2 wbl2 wblb2 cfrc3 csns3 pbl3 pblb3 wbl3 wblb3 cfrc4
+ csns4 pbl4 pblb4 wbl4 wblb4 cfrc5 csns5 pbl5 pblb5 wbl5 wblb5 cfrc6
+ csns6 pbl6 pblb6 wbl6 wblb6 cfrc7 csns7 pbl7 pblb7 wbl7 wblb7 pfrc
+ hq hqb spin

* array supply return, 0.5 Ohm each
rret_vss vss vssa 0.5
rret_vdd vdd_cell vdda 0.5

* row drivers; the cal row has no wordline
xd0 cut0 frc0 sns0 wl0 ce0 ceb0 fe0 feb0 se0 seb0 wlo0 vdd vdd_cell vss row_driver
xd1 cut1 frc1 sns1 wl1 ce1 ceb1 fe1 feb1 se1 seb1 wlo1 vdd vdd_cell vss row_driver
xd2 cut2 frc2 sns2 wl2 ce2 ceb2 fe2 feb2 se2 seb2 wlo2 vdd vdd_cell vss row_driver
xd3 cut3 frc3 sns3 wl3 ce3 ceb3 fe3 feb3 se3 seb3 wlo3 vdd vdd_cell vss row_driver
xd4 cut4 frc4 sns4 wl4 ce4 ceb4 fe4 feb4 se4 seb4 wlo4 vdd vdd_cell vss row_driver
xd5 cut5 frc5 sns5 wl5 ce5 ceb5 fe5 feb5 se5 seb5 wlo5 vdd vdd_cell vss row_driver
xd6 cut6 frc6 sns6 wl6 ce6 ceb6 fe6 feb6 se6 seb6 wlo6 vdd vdd_cell vss row_driver
xd7 cut7 frc7 sns7 wl7 ce7 ceb7 fe7 feb7 se7 seb7 wlo7 vdd vdd_cell vss row_driver
xd8 cut8 frc8 sns8 vss ce8 ceb8 fe8 feb8 se8 seb8 wlo8 vdd vdd_cell vss row_driver

* array rows
xr0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wlo0 ce0 ceb0 fe0 feb0
+ se0 seb0 fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5 qc5 qbc5 fb6 qc6
+ qbc6 fb7 qc7 qbc7 vdda vssa probe_row
xr1 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wlo1 ce1 ceb1 fe1 feb1
+ se1 seb1 fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5 qc5 qbc5 fb6 qc6
+ qbc6 fb7 qc7 qbc7 vdda vssa probe_row
xr2 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wlo2 ce2 ceb2 fe2 feb2
+ se2 seb2 fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5 qc5 qbc5 fb6 qc6
+ qbc6 fb7 qc7 qbc7 vdda vssa probe_row
xr3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wlo3 ce3 ceb3 fe3 feb3
+ se3 seb3 fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5 qc5 qbc5 fb6 qc6
+ qbc6 fb7 qc7 qbc7 vdda vssa probe_row
xr4 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wlo4 ce4 ceb4 fe4 feb4
+ se4 seb4 fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5 qc5 qbc5 fb6 qc6
+ qbc6 fb7 qc7 qbc7 vdda vssa probe_row
xr5 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wlo5 ce5 ceb5 fe5 feb5
+ se5 seb5 fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5 qc5 qbc5 fb6 qc6
+ qbc6 fb7 qc7 qbc7 vdda vssa probe_row
xr6 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wlo6 ce6 ceb6 fe6 feb6
+ se6 seb6 fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5 qc5 qbc5 fb6 qc6
+ qbc6 fb7 qc7 qbc7 vdda vssa probe_row
xr7 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wlo7 ce7 ceb7 fe7 feb7
+ se7 seb7 fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5 qc5 qbc5 fb6 qc6
+ qbc6 fb7 qc7 qbc7 vdda vssa probe_row
xr8 ce8 ceb8 fe8 feb8 se8 seb8 fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5
+ qc5 qbc5 fb6 qc6 qbc6 fb7 qc7 qbc7 vdda vssa cal_row

* columns
xt0 cfrc0 csns0 gf fb0 gq qc0 gqb qbc0 vdd vss col_tg
xt1 cfrc1 csns1 gf fb1 gq qc1 gqb qbc1 vdd vss col_tg
xt2 cfrc2 csns2 gf fb2 gq qc2 gqb qbc2 vdd vss col_tg
xt3 cfrc3 csns3 gf fb3 gq qc3 gqb qbc3 vdd vss col_tg
xt4 cfrc4 csns4 gf fb4 gq qc4 gqb qbc4 vdd vss col_tg
xt5 cfrc5 csns5 gf fb5 gq qc5 gqb qbc5 vdd vss col_tg
xt6 cfrc6 csns6 gf fb6 gq qc6 gqb qbc6 vdd vss col_tg
xt7 cfrc7 csns7 gf fb7 gq qc7 gqb qbc7 vdd vss col_tg
xio0 pbl0 pblb0 wbl0 wblb0 bl0 blb0 vdda vdd vssa col_io
xio1 pbl1 pblb1 wbl1 wblb1 bl1 blb1 vdda vdd vssa col_io
xio2 pbl2 pblb2 wbl2 wblb2 bl2 blb2 vdda vdd vssa col_io
xio3 pbl3 pblb3 wbl3 wblb3 bl3 blb3 vdda vdd vssa col_io
xio4 pbl4 pblb4 wbl4 wblb4 bl4 blb4 vdda vdd vssa col_io
xio5 pbl5 pblb5 wbl5 wblb5 bl5 blb5 vdda vdd vssa col_io
xio6 pbl6 pblb6 wbl6 wblb6 bl6 blb6 vdda vdd vssa col_io
xio7 pbl7 pblb7 wbl7 wblb7 bl7 blb7 vdda vdd vssa col_io

* pad side and comparator
xpad pfrc hq hqb spin force gf gq gqb snode sense vdd vss pad_tg
xcmp vdd vss clk snode vref trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 out comparator

* column wires, 10 fF each over nine 5.6 um rows
cwbl0 bl0 vss 10f
cwblb0 blb0 vss 10f
cwfb0 fb0 vss 10f
cwqc0 qc0 vss 10f
cwqbc0 qbc0 vss 10f
cwbl1 bl1 vss 10f
cwblb1 blb1 vss 10f
cwfb1 fb1 vss 10f
cwqc1 qc1 vss 10f
cwqbc1 qbc1 vss 10f
cwbl2 bl2 vss 10f
cwblb2 blb2 vss 10f
cwfb2 fb2 vss 10f
cwqc2 qc2 vss 10f
cwqbc2 qbc2 vss 10f
cwbl3 bl3 vss 10f
cwblb3 blb3 vss 10f
cwfb3 fb3 vss 10f
cwqc3 qc3 vss 10f
cwqbc3 qbc3 vss 10f
cwbl4 bl4 vss 10f
cwblb4 blb4 vss 10f
cwfb4 fb4 vss 10f
cwqc4 qc4 vss 10f
cwqbc4 qbc4 vss 10f
cwbl5 bl5 vss 10f
cwblb5 blb5 vss 10f
cwfb5 fb5 vss 10f
cwqc5 qc5 vss 10f
cwqbc5 qbc5 vss 10f
cwbl6 bl6 vss 10f
cwblb6 blb6 vss 10f
cwfb6 fb6 vss 10f
cwqc6 qc6 vss 10f
cwqbc6 qbc6 vss 10f
cwbl7 bl7 vss 10f
cwblb7 blb7 vss 10f
cwfb7 fb7 vss 10f
cwqc7 qc7 vss 10f
cwqbc7 qbc7 vss 10f

* sense node and pin wires; the global buses gf, gq and gqb are drawn in col_tg and extracted
cwsnode snode vss 10f
cwsense sense vss 20f
cwforce force vss 20f
.ends snm_core
