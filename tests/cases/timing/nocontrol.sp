* deck
V1 a 0 1
.op
.end
