* one row of eight probe cells with its row wires

.subckt probe_row bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 wl ce ceb
+ fe feb se seb fb0 qc0 qbc0 fb1 qc1 qbc1 fb2 qc2 qbc2 fb3 qc3 qbc3 fb4 qc4 qbc4 fb5 qc5 qbc5 fb6
+ qc6 qbc6 fb7 qc7 qbc7 vdd_cell vss

xc0 bl0 blb0 wl ce ceb fe feb se seb fb0 qc0 qbc0 vdd_cell vss probe_cell
xc1 bl1 blb1 wl ce ceb fe feb se seb fb1 qc1 qbc1 vdd_cell vss probe_cell
xc2 bl2 blb2 wl ce ceb fe feb se seb fb2 qc2 qbc2 vdd_cell vss probe_cell
xc3 bl3 blb3 wl ce ceb fe feb se seb fb3 qc3 qbc3 vdd_cell vss probe_cell
xc4 bl4 blb4 wl ce ceb fe feb se seb fb4 qc4 qbc4 vdd_cell vss probe_cell
xc5 bl5 blb5 wl ce ceb fe feb se seb fb5 qc5 qbc5 vdd_cell vss probe_cell
xc6 bl6 blb6 wl ce ceb fe feb se seb fb6 qc6 qbc6 vdd_cell vss probe_cell
xc7 bl7 blb7 wl ce ceb fe feb se seb fb7 qc7 qbc7 vdd_cell vss probe_cell

* row wires, 7.5 fF each for eight 4.6 um cells
cwwl wl vss 7.5f
cwce ce vss 7.5f
cwceb ceb vss 7.5f
cwfe fe vss 7.5f
cwfeb feb vss 7.5f
cwse se vss 7.5f
cwseb seb vss 7.5f
.ends probe_row
