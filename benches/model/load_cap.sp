Fenmark model parameters: bitline capacitance and MIM load of the extracted column
.csparam vddval = {vdd}

* BL swings from VDD to ground and back through 50 ohm, with the MIM load off in column a and
* joined in column b. Leakage into BL through the open lvt switch is large at ff and 125 C, so
* the swing is split into a falling and a rising half that visit the same levels
* for the same time. Leakage adds the same charge to both halves, and their difference over the
* two swings is the average capacitance between VDD and ground, the range that the steps cover.
.param tedge=20n thold=40n
.csparam tstart = {thold/2}
.csparam tmiddle = {1.5*thold + tedge}
.csparam tstop = {2.5*thold + 2*tedge}

vvdd VDD 0 {vdd}
vbl bl_src 0 pwl(0 {vdd} {thold} {vdd} {thold+tedge} 0 {2*thold+tedge} 0 {2*thold+2*tedge} {vdd})
rbla bl_src BLA 50
rblb bl_src BLB 50
vblb blb_src 0 {vdd}
rblba blb_src BLBA 50
rblbb blb_src BLBB 50

* CONTROL
* Precharge, word lines, write driver and sense amplifier all off.
vpchb pchb_src 0 {vdd}
rpchb pchb_src PCH_B 50
vtloadoff tloadoff_src 0 0
rtloadoff tloadoff_src TLOAD_OFF 50
vtloadon tloadon_src 0 {vdd}
rtloadon tloadon_src TLOAD_ON 50
vwenb wenb_src 0 {vdd}
rwenb wenb_src WEN_B 50
visob isob_src 0 {vdd}
risob isob_src ISO_B 50

xa BLA BLBA 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PCH_B PCH_B TLOAD_OFF 0 WEN_B 0 0 ISO_B SATA SACA VDD 0 column
xb BLB BLBB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PCH_B PCH_B TLOAD_ON 0 WEN_B 0 0 ISO_B SATB SACB VDD 0 column

.control
save BLA BLB bl_src
tran 0.2n $&tstop 0 0.5n
foreach column a b
  unlet load_current
  let load_current = (v(bl_src) - v(bl$column))/50
  meas tran load_fall integ load_current from=$&tstart to=$&tmiddle
  meas tran load_rise integ load_current from=$&tmiddle to=$&tstop
  meas tran load_start find v(bl$column) at=$&tstart
  meas tran load_middle find v(bl$column) at=$&tmiddle
  meas tran load_stop find v(bl$column) at=$&tstop
  let load_c_$column = (load_rise - load_fall)/(load_start + load_stop - 2*load_middle)
end
let ct = load_c_b - load_c_a
echo cbl = $&load_c_a
echo ct = $&ct
.endc
.end
