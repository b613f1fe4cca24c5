* READ BACK
* Runs inside a .control block after the transient, once for each read. The deck sets
* read_dout (the output) and read_split (BL - BLB), both consumed here, read_data (the value
* written, 1 or 0), read_sae_at (SAE rising), read_at (a time after the read) and read_vdd.
* read_error comes back 0 or 1, and read_split_mv is the split at SAE toward the written value,
* negative when the bitlines split the wrong way. An output between 10 % and 90 % of VDD is an
* error. read_void is set to 1 when a waveform cannot be read at the given times.
let read_level = -1e9
let read_diff = -1e9
meas tran read_level find read_dout at=$&read_at
meas tran read_diff find read_split at=$&read_sae_at
unlet read_dout
unlet read_split
if read_level lt -1e8
  echo error: no output level at the read
  let read_void = 1
end
if read_diff lt -1e8
  echo error: no bitline split at SAE
  let read_void = 1
end
let read_error = 1
if read_data eq 1
  if read_level gt 0.9*read_vdd
    let read_error = 0
  end
else
  if read_level lt 0.1*read_vdd
    let read_error = 0
  end
end
let read_split_mv = 1000*(2*read_data - 1)*read_diff
