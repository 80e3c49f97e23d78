datasheet plot case: vout ramps to 7 V and holds
* ----------------------------------------------------------------------------
* datasheet_vout.sp  known output for the datasheet plots
* ----------------------------------------------------------------------------

vout vout 0 pwl(0 0 1u 7 {stop} 7)
rout vout 0 1k

.control
tran 1n {stop}
write vout.raw v(vout)
.endc

.end
