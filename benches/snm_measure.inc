* ROTATION
* Each inverter of the loop-opened cell is held on the line u = (x - y)/sqrt(2) by a bench
* source, so both butterfly curves share one sweep of u and their distance along
* v = (x + y)/sqrt(2) is a plain difference (Seevinck's rotated coordinates). The including
* deck gives the nodes q qb qin qbin and vsupply.
vu u 0 0
bqin qin 0 v = v(qb) + 1.41421356*v(u)
bqbin qbin 0 v = v(q) - 1.41421356*v(u)

.control
* The sweep runs a little past the stable points, which sit at u = +-vsupply/sqrt(2) for
* ideal rails.
let high = 0.8*vsupply
let low = -high
dc vu $&low $&high 2m
let gap = (v(q) + v(qbin) - v(qin) - v(qb))/sqrt(2)
let n = length(gap)
echo "snm sweep points $&n"

* INPUT CHECK
* Both inverters must swing across mid-supply between the ends of the sweep, or the
* curves are not a butterfly and no figure is printed.
let mid = vsupply/2
let ok = n gt 100
let ok = ok and v(q)[0] lt mid and v(q)[n-1] gt mid
let ok = ok and v(qb)[0] gt mid and v(qb)[n-1] lt mid

* LOBES
* A lobe is a stretch of one sign between two crossings of the curves. The stretches
* before the first and after the last crossing lie outside the stable points.
let lobe_pos = -1
let lobe_neg = -1
let inner = 0
let sign = gap[0] ge 0
let peak = 0
let i = 0
while i lt n
  let now = gap[i] ge 0
  if now ne sign
    if inner and sign
      let lobe_pos = max(lobe_pos, peak)
    end
    if inner and not sign
      let lobe_neg = max(lobe_neg, peak)
    end
    let inner = 1
    let sign = now
    let peak = 0
  end
  let peak = max(peak, abs(gap[i]))
  let i = i + 1
end

* A cell with a single crossing is monostable while read, so no square fits: its SNM is 0.
let square_pos = 1000*lobe_pos/sqrt(2)
let square_neg = 1000*lobe_neg/sqrt(2)
let snm_mv = 0
if lobe_pos ge 0 and lobe_neg ge 0
  let snm_mv = min(square_pos, square_neg)
end
if ok
  echo "snm lobe squares mV: $&square_pos $&square_neg"
  echo "read_snm_mv = $&snm_mv"
else
  echo "snm: the curves do not form a butterfly, no figure"
end
.endc
