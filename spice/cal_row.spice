* the cal row: eight cal cells on the same column buses, with its row wires

.subckt cal_row ce ceb fe feb se seb fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4
+ qbc4 fb5 qc5 qbc5 fb6 qc6 qbc6 fb7 qc7 qbc7 vdd_cell vss

xc0 ce ceb fe feb se seb fb0 qc0 qbc0 vdd_cell vss cal_cell
xc1 ce ceb fe feb se seb fb1 qc1 qbc1 vdd_cell vss cal_cell
xc2 ce ceb fe feb se seb fb2 qc2 qbc2 vdd_cell vss cal_cell
xc3 ce ceb fe feb se seb fb3 qc3 qbc3 vdd_cell vss cal_cell
xc4 ce ceb fe feb se seb fb4 qc4 qbc4 vdd_cell vss cal_cell
xc5 ce ceb fe feb se seb fb5 qc5 qbc5 vdd_cell vss cal_cell
xc6 ce ceb fe feb se seb fb6 qc6 qbc6 vdd_cell vss cal_cell
xc7 ce ceb fe feb se seb fb7 qc7 qbc7 vdd_cell vss cal_cell

* row wires, as on a probe row
cwce ce vss 7.5f
cwceb ceb vss 7.5f
cwfe fe vss 7.5f
cwfeb feb vss 7.5f
cwse se vss 7.5f
cwseb seb vss 7.5f
.ends cal_row
