# Hand-written test case for tests/test_spec.py and tests/test_predict.py: the reference case with
# Rp written "1 mOhm" (meant MOhm); reading it must fail with a hint to M (mega).

title = "reference case with Rp written 1 mOhm"

[source]                 # the piezoelectric transducer: a current source parallel to Cp and Rp
ip = "70 uA"             # current amplitude of a sine
fp = "200 Hz"            # vibration frequency
cp = "25 nF"             # transducer capacitance
rp = "1 mOhm"            # transducer leakage resistance, written with m (milli) for M (mega)

[inductor]               # off-chip, in series between the transducer and pin B
l = "390 uH"
r_l = "5 Ohm"            # its series resistance, part of the flip loop

[pins]
c_pin = "2 pF"           # pad and wiring on each of pins A and B, to VSS

[load]                   # the load sweep's range (reference paper: 50 to 200 kOhm in 5 kOhm steps)
r_min = "50 kOhm"
r_max = "200 kOhm"
