* LEVEL SEARCH
* Runs inside a .control block. The deck sets the variables search_data (the background, 1 or
* 0), search_bl (the stepped bitline), search_q and search_qb (the storage nodes of the cell
* under test) and search_count, and the vectors vddval, tstressval, twrittenval and tendval.
* Each trial sets the stepped bitline to vtrial before the stress cycle. The interval halves
* between a trial that flipped the cell (low) and one that did not (high). The variable
* search_edge comes back as the mean of the bitline levels, read at the stress edge, of the last
* two such trials. The variable search_void is set to 1 when a write did not take, a cell was
* left undecided, or the interval never saw both outcomes. Every tran makes a new plot, so the
* state between trials is kept in variables.
alterparam data = $search_data
set search_lo = 0
set search_hi = "$&vddval"
set search_flip_level = -1e9
set search_hold_level = -1e9
set search_edge = -1e9
let search_i = 0
while search_i lt $search_count
  let search_mid = ($search_lo + $search_hi)/2
  alterparam vtrial = $&search_mid
  reset
  tran 20p $&tendval 0 0.2n
  let search_mid = ($search_lo + $search_hi)/2
  let search_sign = 2*$search_data - 1
  let search_level = -1e9
  let search_written = -1e9
  let search_final = -1e9
  let search_split = v($search_q) - v($search_qb)
  meas tran search_level find v($search_bl) at=$&tstressval
  meas tran search_written find search_split at=$&twrittenval
  meas tran search_final find search_split at=$&tendval
  if search_sign*search_written lt 0.5*vddval
    echo error: the cell did not take data $search_data before a trial
    set search_void = 1
  end
  if abs(search_final) lt 0.5*vddval
    echo error: the cell is undecided after a trial
    set search_void = 1
  end
  if search_sign*search_final lt 0
    set search_lo = "$&search_mid"
    set search_flip_level = "$&search_level"
  else
    set search_hi = "$&search_mid"
    set search_hold_level = "$&search_level"
  end
  let search_i = search_i + 1
end
if ($search_flip_level lt -1e8) or ($search_hold_level lt -1e8)
  echo error: the search never saw both a flip and a hold
  set search_void = 1
else
  let search_mean = ($search_flip_level + $search_hold_level)/2
  set search_edge = "$&search_mean"
end
