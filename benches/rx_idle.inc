* stage biased, powered up, no tracking requests
ibias vdd ibias 100u
ven en_src 0 {vdd}
ren en_src en 50
vtrack track_src 0 0
rtrack track_src track 50
