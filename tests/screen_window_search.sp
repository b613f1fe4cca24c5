Known-answer test of the window level search

* A stand-in cell flips when vtrial is below thr. The bitline reads 50 mV above vtrial, so the
* edge must come back at thr + 50 mV, from the measured level and not from vtrial. Mode 1 never
* flips and mode 2 never takes its write.
.param data=1 vtrial=0 thr=0.6 mode=0
.param qwritten={mode > 1.5 ? (1-data)*1.8 : data*1.8}
.param flipped={mode > 0.5 ? 0 : (vtrial < thr ? 1 : 0)}
.param qfinal={flipped > 0.5 ? (1-data)*1.8 : data*1.8}
vbl bl 0 {vtrial+0.05}
vblb blb 0 {vtrial+0.05}
vq q 0 pwl(0 {qwritten} 45n {qwritten} 46n {qfinal})
vqb qb 0 pwl(0 {1.8-qwritten} 45n {1.8-qwritten} 46n {1.8-qfinal})
rbl bl 0 1k
rblb blb 0 1k
rq q 0 1k
rqb qb 0 1k
.csparam vddval = 1.8
.csparam tstressval = 40n
.csparam twrittenval = 28n
.csparam tendval = 64n

.control
set failures = 0
set search_count = 8
set search_q = q
set search_qb = qb

* KNOWN EDGES, BOTH BACKGROUNDS
* Each row: background, threshold, stepped bitline, expected edge.
foreach case 1 2
  set search_void = 0
  if $case eq 1
    set search_data = 1
    set search_bl = bl
    alterparam thr = 0.6
    let expected = 0.65
  end
  if $case eq 2
    set search_data = 0
    set search_bl = blb
    alterparam thr = 1.3
    let expected = 1.35
  end
.include ../benches/window_search.sp
  let error = abs($search_edge - expected)
  if ($search_void ne 0) or (error gt 0.008)
    echo window_search: case $case gave $search_edge
    let failing = $failures + 1
    set failures = "$&failing"
  end
end

* CASES THAT CANNOT BE JUDGED
* A cell that never flips, a write that did not take and a missing node must each void.
alterparam thr = 0.6
foreach case 3 4 5
  set search_void = 0
  set search_data = 1
  set search_bl = bl
  set search_q = q
  if $case eq 3
    alterparam mode = 1
  end
  if $case eq 4
    alterparam mode = 2
  end
  if $case eq 5
    alterparam mode = 0
    set search_q = nosuchnode
  end
.include ../benches/window_search.sp
  if $search_void eq 0
    echo window_search: case $case was not voided
    let failing = $failures + 1
    set failures = "$&failing"
  end
end

if $failures eq 0
  echo window_search: passed
  quit 0
end
echo window_search: $failures checks failed
quit 1
.endc
.end
