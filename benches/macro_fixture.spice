* Supply and output loads of the macro testbenches

* SUPPLY
* One source, split by zero-volt ammeters so that the current is known by block.
vsup vdd 0 pwl(0 0 1n {vdd})
vam_array vdd vdd_array 0
vam_periph vdd vdd_periph 0
vam_ctrl vdd vdd_ctrl 0

* OUTPUT LOADS
cl0 DOUT0 0 20f
cl1 DOUT1 0 20f
cl2 DOUT2 0 20f
cl3 DOUT3 0 20f
cl4 DOUT4 0 20f
cl5 DOUT5 0 20f
cl6 DOUT6 0 20f
cl7 DOUT7 0 20f
cl8 DOUT8 0 20f
cl9 DOUT9 0 20f
cl10 DOUT10 0 20f
cl11 DOUT11 0 20f
cl12 DOUT12 0 20f
cl13 DOUT13 0 20f
cl14 DOUT14 0 20f
cl15 DOUT15 0 20f
