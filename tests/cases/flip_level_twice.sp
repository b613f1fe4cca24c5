Undecided cell: Q falls at 1.2 V, recovers at 1.0 V and falls again at 0.6 V; the first fall counts
.param vdd = 1.8
vbl bl 0 pwl(0 {vdd} 1u 0)
rbl bl 0 1k
bq q 0 v = (v(bl) > 1.2 || (v(bl) < 1.0 && v(bl) > 0.6)) ? {vdd} : 0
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
