# codes for the behavioural stand-in lane; thresholds from its summer output by hand-set guesses
[tt]
phase_ps = 50
ctle = 15
h2 = 0
h3 = 0
thr_e1 = 10
thr_e0 = -10
thr_o1 = 10
thr_o0 = -10
unit_h1 = 4.8
unit_trim = 1
unit_er = 1
