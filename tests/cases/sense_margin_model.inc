* Behavioural read path for the margin search. Each read moves the low bitline by 0.4 V by
* SAE; the bench leak moves the high one by 0.4 V times its strength, which is 0 at vs = vdd
* and 1 at vs = 0. The latch reads right when the split at SAE exceeds its offset by more than
* its dead band, wrong below the offset less the band, and stays unresolved in between.
* The read of 0 is at SAE 2 ns, the read of 1 at SAE 5 ns.
.param s0 = {(vdd - vs0)/vdd}
.param s1 = {(vdd - vs1)/vdd}
vbl bl 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.4} 3.5n {vdd - 0.4} 3.6n {vdd} 4n {vdd} 5n {vdd - 0.4*s1})
vblb blb 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.4*s0} 3.5n {vdd - 0.4*s0} 3.6n {vdd} 4n {vdd} 5n {vdd - 0.4})
rbl bl 0 1k
rblb blb 0 1k
bsplit split 0 v = time < 3.8n ? v(blb) - v(bl) : v(bl) - v(blb)
boff off 0 v = time < 3.8n ? {off0} : {off1}
* right: the low side's sense node falls (SAT in the read of 0, SAC in the read of 1)
bright right 0 v = v(split) > v(off) + {dead} ? 1 : (v(split) < v(off) - {dead} ? -1 : 0)
bsat sat 0 v = {vdd}/2 + {flip}*(time < 3.8n ? -1 : 1)*v(right)*{vdd}/2*(time > 1.5n ? 1 : 0) + 0.05*(1 - abs(v(right)))
bsac sac 0 v = {vdd}/2 - {flip}*(time < 3.8n ? -1 : 1)*v(right)*{vdd}/2*(time > 1.5n ? 1 : 0) - 0.05*(1 - abs(v(right)))
rsat sat 0 1k
rsac sac 0 1k
.csparam tend1 = {tend1}
.control
setplot const
let vsupply = 1.8
let half = 0.9
let split0 = 0.4
let split1 = 0.4
let t_sae0 = 2e-9
let t_sae1 = 5e-9
let t_end0 = 3e-9
let t_end1 = tend1
.include benches/sense_search.inc
if found0 and found1
  let margin0_mv = 1000*(split0 - fail_split0)
  let margin1_mv = 1000*(split1 - fail_split1)
  echo "margin0_mv = $&margin0_mv"
  echo "margin1_mv = $&margin1_mv"
else
  echo "no figure"
end
.endc
