Column read check: the output stuck high

vdout dout 0 pwl(0 1.8 22n 1.8)
vbl bl 0 pwl(0 1.8 4n 1.8 5n 1.8 14n 1.8 15n 1.6)
vblb blb 0 pwl(0 1.8 4n 1.8 5n 1.6 14n 1.8 15n 1.8)
rdout dout 0 1k
rbl bl 0 1k
rblb blb 0 1k

.control
let read_second = 20n
.include tests/cases/column_read_pair.inc
.endc
.end
