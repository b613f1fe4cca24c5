Fenmark model parameters: reference read current against the bitline voltage
.csparam vtop = {vdd + 20m}
.csparam vstep = {vdd/200}

* The reference cell holds Q = 0 and reads on BL with RWL high. The sweep runs a little past
* VDD so that the table can be taken at VDD itself, where BL sits 50 ohm times Iref below the
* source.
vvdd VDD 0 {vdd}
vrwl rwl_src 0 {vdd}
rrwl rwl_src RWL 50
vrwwl rwwl_src 0 0
rrwwl rwwl_src RWWL 50
vblb blb_src 0 {vdd}
rblb blb_src BLB 50
vbl bl_src 0 0
rbl bl_src BL 50
xref BL BLB RWL RWWL VDD 0 refcell
.nodeset v(xref.q)=0 v(xref.qb)={vdd}

.control
dc vbl 0 $&vtop $&vstep
let iref = (v(bl_src) - v(bl))/50
set wr_singlescale
set wr_vecnames
wrdata iref_sweep.txt v(bl) iref
.endc
.end
