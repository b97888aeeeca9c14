* Termination stand-in for lane bring-up

.subckt rx_term pad_p pad_n vcm vdd vss
rp pad_p vcm 50
rn pad_n vcm 50
vcentre vcm vss 1.1
.ends rx_term
