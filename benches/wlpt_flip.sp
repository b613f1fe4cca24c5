* CELL FLIP
* Runs inside a .control block after the transient, once for each cell and background. The deck
* sets flips_q and flips_qb (the cell's storage nodes, consumed here), flips_data (the background,
* 1 or 0), flips_written_at (a time after the cell's write), flips_end_at (a time after the stress
* and the idle cycle) and flips_vdd. flips_flipped comes back 0 or 1. flips_void is set to 1 when
* the write did not take or the cell is left undecided, since neither case can be judged.
unlet flips_split
let flips_split = flips_q - flips_qb
unlet flips_q
unlet flips_qb
let flips_sign = 2*flips_data - 1
let flips_written = -1e9
let flips_end = -1e9
meas tran flips_written find flips_split at=$&flips_written_at
meas tran flips_end find flips_split at=$&flips_end_at
let flips_flipped = 0
if flips_sign*flips_written lt 0.5*flips_vdd
  echo error: the cell did not take data $&flips_data before the stress
  let flips_void = 1
end
if abs(flips_end) lt 0.5*flips_vdd
  echo error: the cell is undecided after the stress
  let flips_void = 1
end
if flips_sign*flips_end lt 0
  let flips_flipped = 1
end
