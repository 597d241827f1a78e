# Test input for tests/test_spec.py: the reference case written with other prefixes and
# spellings (numbers in e-notation, MOhm as 1000 kOhm, lowercase units); it must read equal.

title = "reference case: 70 uA at 200 Hz, 25 nF, 1 MOhm; 390 uH"

[source]                 # the piezoelectric transducer: a current source parallel to Cp and Rp
ip = "0.07 mA"             # current amplitude of a sine
fp = "200 Hz"            # vibration frequency
cp = "2.5e-8 F"             # transducer capacitance
rp = "1000 kohm"            # transducer leakage resistance

[inductor]               # off-chip, in series between the transducer and pin B
l = "0.39 mH"
r_l = "5 Ohm"            # its series resistance, part of the flip loop

[pins]
c_pin = "2000 fF"           # pad and wiring on each of pins A and B, to VSS

[load]                   # the load sweep's range (reference paper: 50 to 200 kOhm in 5 kOhm steps)
r_min = "50 kOhm"
r_max = "200 kOhm"
