* deck
V1 a 0 1
.control
op
let x = v(a)
tran 1n 10n
.endc
.end
