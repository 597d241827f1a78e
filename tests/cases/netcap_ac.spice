* netcap_ac.spice, a hand-written test case for timflip.netcap: capacitors only, for the ngspice cross-check
.subckt acnet n1 n2 n3 n4
C0 n1 n2 2.2f
C1 n3 n1 1.5e-15
C2 n1 n4 0.8f
C3 n2 n3 4f
C4 n1 n1 5f
C5 n4 n2 700a
.ends acnet
