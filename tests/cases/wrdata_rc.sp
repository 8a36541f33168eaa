RC low-pass that writes wrdata_ac.txt and wrdata_tran.txt for the reader's tests
V1 a 0 dc 0 ac 1 pwl(0 0 1u 0 1.01u 0.4)
R1 a b 1k
C1 b 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
ac dec 2 1k 1meg
wrdata wrdata_ac.txt v(b) i(V1)
tran 100n 6u 0 100n
wrdata wrdata_tran.txt v(b)
.endc
.end
