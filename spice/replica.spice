* Fenmark replica column: the read timing of the sense amplifier enable

* WIRE LOADS
* The replica word line is run back across the array beside the real rows, so it carries a
* row's wiring as well as a row's 16 access gates: 2.4 fF in each slice's extraction and 3 fF
* from the drivers to the first slice.
.param cwire_replica_wl = 42f

* ROW_EN runs from the sense timer down the 16 row drivers, about 60 um of metal 1.
.param cwire_row_en = 10f

.subckt replica_column PR READ_B PCH_B SAE ISO_B ROW_EN VDD_ARRAY VDD_PERIPH VSS

* WORD LINE
* PR drives four word-line drivers, as each PA line does; three are held off by PB at VSS.
* ROW_EN closes the replica row at SAE, as it closes the real rows.
xwl PR VDD_PERIPH ROW_EN RWL_R VDD_PERIPH VSS wl_driver
xwl_load1 PR VSS ROW_EN wl_off1 VDD_PERIPH VSS wl_driver
xwl_load2 PR VSS ROW_EN wl_off2 VDD_PERIPH VSS wl_driver
xwl_load3 PR VSS ROW_EN wl_off3 VDD_PERIPH VSS wl_driver
cw_rwl_r RWL_R VSS {cwire_replica_wl}

* BITLINE
* Every replica cell reads 0 onto RBL when RWL_R opens, so RBL falls 16 times as fast as a
* real bitline on the same load: a real column's periphery, idle apart from its precharge and
* its sense amplifier's isolation, 16 access devices, and the wiring that the extraction of the
* drawn slice gives a bitline.
xref RBL RBLB VSS VSS VDD_ARRAY VSS refcell
xpre RBL RBLB PCH_B VSS VDD_ARRAY VSS precharge
xwd RBL RBLB VSS VSS VDD_ARRAY VDD_ARRAY VSS write_driver
xsa RBL RBLB VSS ISO_B PCH_B rsat rsac VDD_ARRAY VSS sense_amp
cw_rbl RBL VSS 18f
cw_rblb RBLB VSS 18f
xcell0 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell1 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell2 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell3 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell4 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell5 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell6 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell7 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell8 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell9 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell10 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell11 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell12 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell13 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell14 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell
xcell15 RBL RBLB RWL_R VDD_ARRAY VSS replica_cell

* SENSE ENABLE
xtimer RBL READ_B SAE ISO_B ROW_EN VDD_PERIPH VSS sense_timer
cw_row_en ROW_EN VSS {cwire_row_en}
.ends
