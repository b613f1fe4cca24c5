Known cell: Q falls when the bitline passes 0.40 V, with Q near the bitline before it
.param vdd = 1.8
vbl bl 0 pwl(0 {vdd} 1u 0)
rbl bl 0 1k
bq q 0 v = (v(bl) > 0.4) ? min(v(bl), 1.2) : 0.05
bqb qb 0 v = (v(bl) > 0.4) ? 0.1 : {vdd}
.control
tran 1n 1u
let level_void = 0
let level_bl = v(bl)
let level_split = v(q) - v(qb)
.include benches/flip_level.inc
if level_void eq 0
  echo "flip_level_v = $&level_v"
else
  echo "no figure"
end
.endc
.end
