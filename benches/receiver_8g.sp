STOIC receiver: power-up trim, then PRBS7 at 8 Gb/s through the whole input

.include ../build/prbs7_8g.inc
.csparam stop=284.5n
.csparam begin=250n
.csparam tmax=50p
.include receiver.inc
.include rx_cal.inc
.include rx_idle.inc
.end
