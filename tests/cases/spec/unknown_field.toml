# Test input for tests/test_spec.py: the reference case with one fault (an unknown field, a misspelt key); reading it must fail.

title = "reference case: 70 uA at 200 Hz, 25 nF, 1 MOhm; 390 uH"

[source]                 # the piezoelectric transducer: a current source parallel to Cp and Rp
ip = "70 uA"             # current amplitude of a sine
fp = "200 Hz"            # vibration frequency
cp = "25 nF"
c_p = "25 nF"             # transducer capacitance
rp = "1 MOhm"            # transducer leakage resistance

[inductor]               # off-chip, in series between the transducer and pin B
l = "390 uH"
r_l = "5 Ohm"            # its series resistance, part of the flip loop

[pins]
c_pin = "2 pF"           # pad and wiring on each of pins A and B, to VSS

[load]                   # the load sweep's range (reference paper: 50 to 200 kOhm in 5 kOhm steps)
r_min = "50 kOhm"
r_max = "200 kOhm"
