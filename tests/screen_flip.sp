Known-answer test of the WLPT flip check

* Cell a holds Q = 1 throughout, cell b flips from Q = 1 to Q = 0 at 5 ns, and cell c ends
* undecided at VDD/2. The write is checked at 2 ns and the flip at 8 ns.
vqa qa 0 1.8
vqba qba 0 0
vqb qb 0 pwl(0 1.8 5n 1.8 5.2n 0)
vqbb qbb 0 pwl(0 0 5n 0 5.2n 1.8)
vqc qc 0 pwl(0 1.8 5n 1.8 5.2n 0.9)
vqbc qbc 0 pwl(0 0 5n 0 5.2n 0.9)
rqa qa 0 1k
rqba qba 0 1k
rqb qb 0 1k
rqbb qbb 0 1k
rqc qc 0 1k
rqbc qbc 0 1k

.control
tran 10p 10n
let flips_vdd = 1.8
let flips_written_at = 2n
let flips_end_at = 8n
let failures = 0

* HOLDS AND FLIPS, BOTH BACKGROUNDS
* Each row: Q node, QB node, background, expected flip.
let expected = 0
foreach case 1 2 3 4
  let flips_void = 0
  if $case eq 1
    let flips_q = v(qa)
    let flips_qb = v(qba)
    let flips_data = 1
    let expected = 0
  end
  if $case eq 2
    let flips_q = v(qb)
    let flips_qb = v(qbb)
    let flips_data = 1
    let expected = 1
  end
  if $case eq 3
    let flips_q = v(qba)
    let flips_qb = v(qa)
    let flips_data = 0
    let expected = 0
  end
  if $case eq 4
    let flips_q = v(qbb)
    let flips_qb = v(qb)
    let flips_data = 0
    let expected = 1
  end
.include ../benches/wlpt_flip.sp
  if (flips_void ne 0) or (flips_flipped ne expected)
    echo screen_flip: case $case gave $&flips_flipped
    let failures = failures + 1
  end
end

* CASES THAT CANNOT BE JUDGED
* A write that did not take, an undecided cell and a missing node must each void.
foreach case 5 6 7
  let flips_void = 0
  if $case eq 5
    let flips_q = v(qa)
    let flips_qb = v(qba)
    let flips_data = 0
  end
  if $case eq 6
    let flips_q = v(qc)
    let flips_qb = v(qbc)
    let flips_data = 1
  end
  if $case eq 7
    let flips_q = v(nosuchnode)
    let flips_qb = v(qba)
    let flips_data = 1
  end
.include ../benches/wlpt_flip.sp
  if flips_void eq 0
    echo screen_flip: case $case was not voided
    let failures = failures + 1
  end
end

if failures eq 0
  echo screen_flip: passed
  quit 0
end
echo screen_flip: $&failures checks failed
quit 1
.endc
.end
