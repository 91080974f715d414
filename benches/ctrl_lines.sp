probe_ctrl line sequence through d_cosim on a stand-in core
.include $ROOT/spice/snm_probe.spice

* stand-in core: 10 fF on every line, 1 Mohm on every other port
.subckt snm_core vdd vss vdd_cell force sense vref clk out trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ cut0 frc0 sns0 wl0 cut1 frc1 sns1 wl1 cut2 frc2 sns2 wl2 cut3 frc3 sns3 wl3 cut4 frc4 sns4 wl4
+ cut5 frc5 sns5 wl5 cut6 frc6 sns6 wl6 cut7 frc7 sns7 wl7 cut8 frc8 sns8 cfrc0 csns0 pbl0 pblb0
+ wbl0 wblb0 cfrc1 csns1 pbl1 pblb1 wbl1 wblb1 cfrc2 csns2 pbl2 pblb2 wbl2 wblb2 cfrc3 csns3 pbl3
+ pblb3 wbl3 wblb3 cfrc4 csns4 pbl4 pblb4 wbl4 wblb4 cfrc5 csns5 pbl5 pblb5 wbl5 wblb5 cfrc6 csns6
+ pbl6 pblb6 wbl6 wblb6 cfrc7 csns7 pbl7 pblb7 wbl7 wblb7 pfrc hq hqb spin
ccut0 cut0 vss 10f
cfrc0 frc0 vss 10f
csns0 sns0 vss 10f
cwl0 wl0 vss 10f
ccut1 cut1 vss 10f
cfrc1 frc1 vss 10f
csns1 sns1 vss 10f
cwl1 wl1 vss 10f
ccut2 cut2 vss 10f
cfrc2 frc2 vss 10f
csns2 sns2 vss 10f
cwl2 wl2 vss 10f
ccut3 cut3 vss 10f
cfrc3 frc3 vss 10f
csns3 sns3 vss 10f
cwl3 wl3 vss 10f
ccut4 cut4 vss 10f
cfrc4 frc4 vss 10f
csns4 sns4 vss 10f
cwl4 wl4 vss 10f
ccut5 cut5 vss 10f
cfrc5 frc5 vss 10f
csns5 sns5 vss 10f
cwl5 wl5 vss 10f
ccut6 cut6 vss 10f
cfrc6 frc6 vss 10f
csns6 sns6 vss 10f
cwl6 wl6 vss 10f
ccut7 cut7 vss 10f
cfrc7 frc7 vss 10f
csns7 sns7 vss 10f
cwl7 wl7 vss 10f
ccut8 cut8 vss 10f
cfrc8 frc8 vss 10f
csns8 sns8 vss 10f
ccfrc0 cfrc0 vss 10f
ccsns0 csns0 vss 10f
cpbl0 pbl0 vss 10f
cpblb0 pblb0 vss 10f
cwbl0 wbl0 vss 10f
cwblb0 wblb0 vss 10f
ccfrc1 cfrc1 vss 10f
ccsns1 csns1 vss 10f
cpbl1 pbl1 vss 10f
cpblb1 pblb1 vss 10f
cwbl1 wbl1 vss 10f
cwblb1 wblb1 vss 10f
ccfrc2 cfrc2 vss 10f
ccsns2 csns2 vss 10f
cpbl2 pbl2 vss 10f
cpblb2 pblb2 vss 10f
cwbl2 wbl2 vss 10f
cwblb2 wblb2 vss 10f
ccfrc3 cfrc3 vss 10f
ccsns3 csns3 vss 10f
cpbl3 pbl3 vss 10f
cpblb3 pblb3 vss 10f
cwbl3 wbl3 vss 10f
cwblb3 wblb3 vss 10f
ccfrc4 cfrc4 vss 10f
ccsns4 csns4 vss 10f
cpbl4 pbl4 vss 10f
cpblb4 pblb4 vss 10f
cwbl4 wbl4 vss 10f
cwblb4 wblb4 vss 10f
ccfrc5 cfrc5 vss 10f
ccsns5 csns5 vss 10f
cpbl5 pbl5 vss 10f
cpblb5 pblb5 vss 10f
cwbl5 wbl5 vss 10f
cwblb5 wblb5 vss 10f
ccfrc6 cfrc6 vss 10f
ccsns6 csns6 vss 10f
cpbl6 pbl6 vss 10f
cpblb6 pblb6 vss 10f
cwbl6 wbl6 vss 10f
cwblb6 wblb6 vss 10f
ccfrc7 cfrc7 vss 10f
ccsns7 csns7 vss 10f
cpbl7 pbl7 vss 10f
cpblb7 pblb7 vss 10f
cwbl7 wbl7 vss 10f
cwblb7 wblb7 vss 10f
cpfrc pfrc vss 10f
chq hq vss 10f
chqb hqb vss 10f
cspin spin vss 10f
rvdd_cell vdd_cell vss 1meg
rforce force vss 1meg
rsense sense vss 1meg
rvref vref vss 1meg
rclk clk vss 1meg
rout out vss 1meg
rtrim_sign trim_sign vss 1meg
rtrim6 trim6 vss 1meg
rtrim5 trim5 vss 1meg
rtrim4 trim4 vss 1meg
rtrim3 trim3 vss 1meg
rtrim2 trim2 vss 1meg
rtrim1 trim1 vss 1meg
rtrim0 trim0 vss 1meg
.ends snm_core

vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss vdd force sense vref clk out trim_sign trim6 trim5 trim4 trim3 trim2 trim1 trim0 rst_n
+ cfg_clk row3 row2 row1 row0 col2 col1 col0 op2 op1 op0 half din snm_probe

* 100 ns cfg_clk, rising at 50 ns + k * 100 ns
vcfg_clk cfg_clk_drive 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rcfg_clk cfg_clk_drive cfg_clk 100
vrst_n rst_n_drive 0 pwl(0 0 130n 0 131n {vdd})
rrst_n rst_n_drive rst_n 100

* configurations from 210 ns, one every 400 ns, four edges each
* (din of an SNM op is the meter bit, changed alone at 3010 ns and 3810 ns):
*   210 ns  write row 2 col 5 half 0 din 1
*   610 ns  write row 2 col 5 half 0 din 0
*  1010 ns  write row 2 col 3 half 0 din 0
*  1410 ns  open row 2 col 5 half 0 din 0
*  1810 ns  read row 2 col 5 half 0 din 1
*  2210 ns  close row 2 col 5 half 0 din 0
*  2610 ns  hold_snm row 2 col 5 half 0 din 0
*  3010 ns  hold_snm row 2 col 5 half 0 din 1
*  3410 ns  read_snm row 2 col 5 half 0 din 1
*  3810 ns  read_snm row 2 col 5 half 0 din 0
*  4210 ns  write_snm row 2 col 5 half 1 din 0
*  4610 ns  hold_snm row 6 col 5 half 1 din 1
*  5010 ns  write row 6 col 5 half 0 din 1
*  5410 ns  hold_snm row 8 col 1 half 0 din 0
*  5810 ns  read_snm row 8 col 1 half 1 din 1
*  6210 ns  write_snm row 8 col 1 half 0 din 0
*  6610 ns  hold_snm row 12 col 1 half 0 din 1
*  7010 ns  read row 8 col 4 half 0 din 0
*  7410 ns  idle row 0 col 0 half 0 din 0
vrow3 row3_drive 0 pwl(0 0 5410n 0 5411n {vdd} 7410n {vdd} 7411n 0)
rrow3 row3_drive row3 100
vrow2 row2_drive 0 pwl(0 0 4610n 0 4611n {vdd} 5410n {vdd} 5411n 0 6610n 0 6611n {vdd} 7010n {vdd}
+ 7011n 0)
rrow2 row2_drive row2 100
vrow1 row1_drive 0 pwl(0 0 210n 0 211n {vdd} 5410n {vdd} 5411n 0)
rrow1 row1_drive row1 100
vrow0 row0_drive 0 0
rrow0 row0_drive row0 100
vcol2 col2_drive 0 pwl(0 0 210n 0 211n {vdd} 1010n {vdd} 1011n 0 1410n 0 1411n {vdd} 5410n {vdd}
+ 5411n 0 7010n 0 7011n {vdd} 7410n {vdd} 7411n 0)
rcol2 col2_drive col2 100
vcol1 col1_drive 0 pwl(0 0 1010n 0 1011n {vdd} 1410n {vdd} 1411n 0)
rcol1 col1_drive col1 100
vcol0 col0_drive 0 pwl(0 0 210n 0 211n {vdd} 7010n {vdd} 7011n 0)
rcol0 col0_drive col0 100
vop2 op2_drive 0 pwl(0 0 2210n 0 2211n {vdd} 5010n {vdd} 5011n 0 5410n 0 5411n {vdd} 7010n {vdd}
+ 7011n 0)
rop2 op2_drive op2 100
vop1 op1_drive 0 pwl(0 0 1410n 0 1411n {vdd} 2210n {vdd} 2211n 0 3410n 0 3411n {vdd} 4610n {vdd}
+ 4611n 0 5810n 0 5811n {vdd} 6610n {vdd} 6611n 0 7010n 0 7011n {vdd} 7410n {vdd} 7411n 0)
rop1 op1_drive op1 100
vop0 op0_drive 0 pwl(0 0 210n 0 211n {vdd} 1410n {vdd} 1411n 0 1810n 0 1811n {vdd} 2210n {vdd}
+ 2211n 0 2610n 0 2611n {vdd} 3410n {vdd} 3411n 0 4210n 0 4211n {vdd} 5810n {vdd} 5811n 0 6210n 0
+ 6211n {vdd} 7410n {vdd} 7411n 0)
rop0 op0_drive op0 100
vhalf half_drive 0 pwl(0 0 4210n 0 4211n {vdd} 5010n {vdd} 5011n 0 5810n 0 5811n {vdd} 6210n {vdd}
+ 6211n 0)
rhalf half_drive half 100
vdin din_drive 0 pwl(0 0 210n 0 211n {vdd} 610n {vdd} 611n 0 1810n 0 1811n {vdd} 2210n {vdd} 2211n 0
+ 3010n 0 3011n {vdd} 3810n {vdd} 3811n 0 4610n 0 4611n {vdd} 5410n {vdd} 5411n 0 5810n 0
+ 5811n {vdd} 6210n {vdd} 6211n 0 6610n 0 6611n {vdd} 7010n {vdd} 7011n 0)
rdin din_drive din 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* sample 5 ns before every rising edge
tran 100n 7.85u 45n 0.5n
let time_points = length(time)
print time_points
linearize
wrdata ctrl_lines.txt v(vdd) v(rst_n) v(row3) v(row2) v(row1) v(row0) v(col2) v(col1) v(col0)
+ v(op2) v(op1) v(op0) v(half) v(din) v(xdut.l_cut0) v(xdut.l_frc0) v(xdut.l_sns0) v(xdut.l_wl0)
+ v(xdut.l_cut1) v(xdut.l_frc1) v(xdut.l_sns1) v(xdut.l_wl1) v(xdut.l_cut2) v(xdut.l_frc2)
+ v(xdut.l_sns2) v(xdut.l_wl2) v(xdut.l_cut3) v(xdut.l_frc3) v(xdut.l_sns3) v(xdut.l_wl3)
+ v(xdut.l_cut4) v(xdut.l_frc4) v(xdut.l_sns4) v(xdut.l_wl4) v(xdut.l_cut5) v(xdut.l_frc5)
+ v(xdut.l_sns5) v(xdut.l_wl5) v(xdut.l_cut6) v(xdut.l_frc6) v(xdut.l_sns6) v(xdut.l_wl6)
+ v(xdut.l_cut7) v(xdut.l_frc7) v(xdut.l_sns7) v(xdut.l_wl7) v(xdut.l_cut8) v(xdut.l_frc8)
+ v(xdut.l_sns8) v(xdut.l_cfrc0) v(xdut.l_csns0) v(xdut.l_pbl0) v(xdut.l_pblb0) v(xdut.l_wbl0)
+ v(xdut.l_wblb0) v(xdut.l_cfrc1) v(xdut.l_csns1) v(xdut.l_pbl1) v(xdut.l_pblb1) v(xdut.l_wbl1)
+ v(xdut.l_wblb1) v(xdut.l_cfrc2) v(xdut.l_csns2) v(xdut.l_pbl2) v(xdut.l_pblb2) v(xdut.l_wbl2)
+ v(xdut.l_wblb2) v(xdut.l_cfrc3) v(xdut.l_csns3) v(xdut.l_pbl3) v(xdut.l_pblb3) v(xdut.l_wbl3)
+ v(xdut.l_wblb3) v(xdut.l_cfrc4) v(xdut.l_csns4) v(xdut.l_pbl4) v(xdut.l_pblb4) v(xdut.l_wbl4)
+ v(xdut.l_wblb4) v(xdut.l_cfrc5) v(xdut.l_csns5) v(xdut.l_pbl5) v(xdut.l_pblb5) v(xdut.l_wbl5)
+ v(xdut.l_wblb5) v(xdut.l_cfrc6) v(xdut.l_csns6) v(xdut.l_pbl6) v(xdut.l_pblb6) v(xdut.l_wbl6)
+ v(xdut.l_wblb6) v(xdut.l_cfrc7) v(xdut.l_csns7) v(xdut.l_pbl7) v(xdut.l_pblb7) v(xdut.l_wbl7)
+ v(xdut.l_wblb7) v(xdut.l_pfrc) v(xdut.l_hq) v(xdut.l_hqb) v(xdut.l_spin)
.endc
.end
