* Bias stand-in for lane bring-up

.subckt bias vdd vss ib_ctle ib_rot
ictle vdd ib_ctle 50u
irot vdd ib_rot 50u
.ends bias
