* FLIP LEVEL
* Runs inside a .control block after a bitline ramp. The deck sets level_bl (the falling bitline)
* and level_split (Q - QB of the cell on it), both consumed here. level_v comes back as the
* bitline voltage where the split first falls through 0. Unless the split starts positive and
* ends negative, level_v is -1 and level_void is set.
* The split is used rather than Q against VDD/2 because a cell with an open pull-up holds Q near
* the bitline level, at VDD/2 or below it at 1.98 V, before it flips. A cell whose split
* touches 0 and recovers before it flips is taken at the first touch.
let level_n = 0
let level_n = length(level_split)
let level_v = -1
if level_n lt 10
  echo error: flip level from $&level_n points
  let level_void = 1
else
  if level_split[0] le 0
    echo error: the cell did not hold Q = 1 before the ramp
    let level_void = 1
  else
    if level_split[level_n - 1] ge 0
      echo error: the cell did not flip
      let level_void = 1
    else
      let level_i = 1
      while level_split[level_i] gt 0
        let level_i = level_i + 1
      end
      let level_before = level_split[level_i - 1]
      let level_after = level_split[level_i]
      let level_share = level_before/(level_before - level_after)
      let level_v = level_bl[level_i - 1] + level_share*(level_bl[level_i] - level_bl[level_i - 1])
    end
  end
end
unlet level_split
unlet level_bl
