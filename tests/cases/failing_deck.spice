* deck whose analysis cannot run
V1 a 0 1
R1 a 0 1k
.control
tran 1n 0
.endc
.end
