* ring_n stand-in: the transducer's L, R_L and C_pin released from a switch on B
*
* Writes ring_n.dat exactly as the cmp bench does, for tests/test_ring.py. Run it from this folder:
*   ngspice -b ring_n.sp > run.txt
* The test copies run.txt to run.log, because *.log is not committed.

* transducer with pin A grounded, 5 uA drawn from node t
.subckt transducer B
Ip  t 0 5u
Cp  t 0 25n
Rp  t 0 1meg
L1  t x 390u
RL  x B 5
CpB B 0 2p
.ends transducer

* pass device as a 1 mS switch, opened at 2 us
xsrc  B transducer
Vsw   sw 0 PWL(0 1 2u 1 2.001u 0)
Bsw   B 0 I = 1m*v(B)*v(sw)

* damper
Rd    B d 10k
Cd    d 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 24u
let ts = 2u
meas tran m_p find v(b) at=$&ts
let p = m_p*1e3
echo "cmp: ring_n: release $&ts s, release point $&p mV"
wrdata ring_n.dat v(b) v(xsrc.t)
.endc
.end
