* Offset search of the sense amplifier, included in the .control block of a deck.
* The deck gives the parameters search and diff, the sense nodes sat and sac, and the vectors
* half (half the supply) and tdecide. Bisection on diff over +-100 mV, each step a fresh
* transient of the same mismatch sample. It leaves offset, seen0, seen1 and settled in the
* const plot, where later transients cannot hide them.
setplot const
let lo = -0.1
let hi = 0.1
let mid = 0
let seen0 = 0
let seen1 = 0
let settled = 1
let points = 0
let step = 0
alterparam search = 1
while step lt 8
  let mid = (lo + hi)/2
  alterparam diff = $&mid
  reset
  tran 10p $&tdecide 0 20p
  let last = length(time) - 1
  let points = points + length(time)
  let gap = v(sat)[last] - v(sac)[last]
  if abs(gap) lt half
    let settled = 0
  end
  if gap lt 0
    let hi = mid
    let seen0 = 1
  else
    let lo = mid
    let seen1 = 1
  end
  let step = step + 1
end
echo "sense offset transient points $&points over 8 steps"
let offset = (lo + hi)/2
