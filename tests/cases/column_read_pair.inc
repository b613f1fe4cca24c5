* Two reads judged as in the column bench: a 1 sampled at 10 ns with SAE at 5 ns, then a 0
* sampled at 20 ns with SAE at 15 ns.
tran 10p 22n
let read_void = 0
let read_vdd = 1.8
let read_dout = v(dout)
let read_split = v(bl) - v(blb)
let read_data = 1
let read_sae_at = 5n
let read_at = 10n
.include benches/column_read.sp
let errors1 = read_error
let split1 = read_split_mv
let read_dout = v(dout)
let read_split = v(bl) - v(blb)
let read_data = 0
let read_sae_at = 15n
let read_at = $&read_second
.include benches/column_read.sp
let errors0 = read_error
let split0 = read_split_mv
if read_void eq 0
  let errors = errors1 + errors0
  let split = min(split1, split0)
  echo errors = $&errors
  echo split_mv = $&split
end
