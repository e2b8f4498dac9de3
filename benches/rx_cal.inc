* calibration currents, on during reset
ical_rep rep 0 pwl(0 0 20n 0 21n 1m)
ical_ext ext 0 pwl(0 0 20n 0 21n 1m)
rext vtap ext 400
cext ext 0 1p
