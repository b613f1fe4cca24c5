Unwritten cell: Q is low from the start and rises at 0.9 V
.param vdd = 1.8
vbl bl 0 pwl(0 {vdd} 1u 0)
rbl bl 0 1k
bq q 0 v = {vdd}/2*(1 - tanh(200*(v(bl) - 0.9)))
bqb qb 0 v = {vdd} - v(q)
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
