flip_flops measure case: outputs with known levels
* ----------------------------------------------------------------------------
* flip_flops_known.sp  ideal outputs against a known check pattern
* ----------------------------------------------------------------------------
* The checks read 0, 1, 1, 0 at 10, 30, 50 and 70 ns. q_good and qn_good
* follow them, and qn_same follows q_good where it should be its inverse.
* q_late rises only after 35 ns, so it is wrong at one check, and q_stuck
* stays low. STOP ends the run.

vsupply vdd 0 1.8
rsupply vdd 0 1k

vgood  q_good  0 pwl(0 0 20n 0 20.1n 1.8 60n 1.8 60.1n 0)
vgoodn qn_good 0 pwl(0 1.8 20n 1.8 20.1n 0 60n 0 60.1n 1.8)
vsame  qn_same 0 pwl(0 0 20n 0 20.1n 1.8 60n 1.8 60.1n 0)
vlate  q_late  0 pwl(0 0 35n 0 35.1n 1.8 60n 1.8 60.1n 0)
vstuck q_stuck 0 0
rgood  q_good  0 1k
rgoodn qn_good 0 1k
rsame  qn_same 0 1k
rlate  q_late  0 1k
rstuck q_stuck 0 1k

.control
set flip_flops = ( FLOPS )
set inverted   = ( INVERTED )
tran 0.1n STOPn
compose check_at    values 10n 30n 50n 70n
compose check_level values LEVELS
.endc

.include ROOT/benches/flip_flops_measure.spice
.end
