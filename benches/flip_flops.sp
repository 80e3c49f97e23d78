flip_flops bench: kit flip-flops clocked side by side, reset, toggled data
* ----------------------------------------------------------------------------
* flip_flops.sp  kit flip-flops side by side on the pump's clock
* ----------------------------------------------------------------------------
* Every candidate has its own clock, reset and data resistors from one source
* each, so no cell loads another. Flip-flops without a reset clear through an
* and2_0 in front of D, as a synchronous clear would be built.

* ---------------------------------------------------------------- supplies ---
vsupply vdd_pin 0   pwl(0 0 20n {vdd})
rsupply vdd_pin vdd 0.5

* ---------------------------------------------------------------- stimulus ---
* 100 MHz clock through 50 Ohm with 100 ps edges, rising at 25 ns + 10k ns.
* Reset is released at 62.5 ns, asserted again at 237.5 ns with Q high and
* released at 272.5 ns. D reads 1, 1, 0, 0 on successive rising edges from
* 75 ns and changes 2.5 ns after a rising edge.
vclock clock_pin 0 pulse(0 {vdd} 25n 100p 100p 4.9n 10n)
vreset reset_pin 0 pwl(0 0 62.5n 0 62.6n {vdd} 237.5n {vdd} 237.6n 0 272.5n 0 272.6n {vdd})
vdata  data_pin  0 pulse(0 {vdd} 67.5n 100p 100p 19.9n 40n)

* -------------------------------------------------------- reset flip-flops ---
* The falling-edge cells take the same clock, so they sample 5 ns ahead of
* the others and see the same data. Scan inputs and selects are tied low.
rclock_dfrtp_1 clock_pin clock_dfrtp_1 50
rreset_dfrtp_1 reset_pin reset_dfrtp_1 50
rdata_dfrtp_1  data_pin  data_dfrtp_1  1k
xdfrtp_1 clock_dfrtp_1 data_dfrtp_1 reset_dfrtp_1 0 0 vdd vdd q_dfrtp_1 sky130_fd_sc_hd__dfrtp_1

rclock_dfrtp_2 clock_pin clock_dfrtp_2 50
rreset_dfrtp_2 reset_pin reset_dfrtp_2 50
rdata_dfrtp_2  data_pin  data_dfrtp_2  1k
xdfrtp_2 clock_dfrtp_2 data_dfrtp_2 reset_dfrtp_2 0 0 vdd vdd q_dfrtp_2 sky130_fd_sc_hd__dfrtp_2

rclock_dfrtp_4 clock_pin clock_dfrtp_4 50
rreset_dfrtp_4 reset_pin reset_dfrtp_4 50
rdata_dfrtp_4  data_pin  data_dfrtp_4  1k
xdfrtp_4 clock_dfrtp_4 data_dfrtp_4 reset_dfrtp_4 0 0 vdd vdd q_dfrtp_4 sky130_fd_sc_hd__dfrtp_4

rclock_dfrbp_1 clock_pin clock_dfrbp_1 50
rreset_dfrbp_1 reset_pin reset_dfrbp_1 50
rdata_dfrbp_1  data_pin  data_dfrbp_1  1k
xdfrbp_1 clock_dfrbp_1 data_dfrbp_1 reset_dfrbp_1 0 0 vdd vdd q_dfrbp_1 qn_dfrbp_1 sky130_fd_sc_hd__dfrbp_1

rclock_dfrbp_2 clock_pin clock_dfrbp_2 50
rreset_dfrbp_2 reset_pin reset_dfrbp_2 50
rdata_dfrbp_2  data_pin  data_dfrbp_2  1k
xdfrbp_2 clock_dfrbp_2 data_dfrbp_2 reset_dfrbp_2 0 0 vdd vdd q_dfrbp_2 qn_dfrbp_2 sky130_fd_sc_hd__dfrbp_2

rclock_dfrtn_1 clock_pin clock_dfrtn_1 50
rreset_dfrtn_1 reset_pin reset_dfrtn_1 50
rdata_dfrtn_1  data_pin  data_dfrtn_1  1k
xdfrtn_1 clock_dfrtn_1 data_dfrtn_1 reset_dfrtn_1 0 0 vdd vdd q_dfrtn_1 sky130_fd_sc_hd__dfrtn_1

rclock_sdfrtp_1 clock_pin clock_sdfrtp_1 50
rreset_sdfrtp_1 reset_pin reset_sdfrtp_1 50
rdata_sdfrtp_1  data_pin  data_sdfrtp_1  1k
xsdfrtp_1 clock_sdfrtp_1 data_sdfrtp_1 reset_sdfrtp_1 0 0 0 0 vdd vdd q_sdfrtp_1 sky130_fd_sc_hd__sdfrtp_1

rclock_sdfrtp_2 clock_pin clock_sdfrtp_2 50
rreset_sdfrtp_2 reset_pin reset_sdfrtp_2 50
rdata_sdfrtp_2  data_pin  data_sdfrtp_2  1k
xsdfrtp_2 clock_sdfrtp_2 data_sdfrtp_2 reset_sdfrtp_2 0 0 0 0 vdd vdd q_sdfrtp_2 sky130_fd_sc_hd__sdfrtp_2

rclock_sdfrtp_4 clock_pin clock_sdfrtp_4 50
rreset_sdfrtp_4 reset_pin reset_sdfrtp_4 50
rdata_sdfrtp_4  data_pin  data_sdfrtp_4  1k
xsdfrtp_4 clock_sdfrtp_4 data_sdfrtp_4 reset_sdfrtp_4 0 0 0 0 vdd vdd q_sdfrtp_4 sky130_fd_sc_hd__sdfrtp_4

rclock_sdfrbp_1 clock_pin clock_sdfrbp_1 50
rreset_sdfrbp_1 reset_pin reset_sdfrbp_1 50
rdata_sdfrbp_1  data_pin  data_sdfrbp_1  1k
xsdfrbp_1 clock_sdfrbp_1 data_sdfrbp_1 reset_sdfrbp_1 0 0 0 0 vdd vdd q_sdfrbp_1 qn_sdfrbp_1 sky130_fd_sc_hd__sdfrbp_1

rclock_sdfrbp_2 clock_pin clock_sdfrbp_2 50
rreset_sdfrbp_2 reset_pin reset_sdfrbp_2 50
rdata_sdfrbp_2  data_pin  data_sdfrbp_2  1k
xsdfrbp_2 clock_sdfrbp_2 data_sdfrbp_2 reset_sdfrbp_2 0 0 0 0 vdd vdd q_sdfrbp_2 qn_sdfrbp_2 sky130_fd_sc_hd__sdfrbp_2

rclock_sdfrtn_1 clock_pin clock_sdfrtn_1 50
rreset_sdfrtn_1 reset_pin reset_sdfrtn_1 50
rdata_sdfrtn_1  data_pin  data_sdfrtn_1  1k
xsdfrtn_1 clock_sdfrtn_1 data_sdfrtn_1 reset_sdfrtn_1 0 0 0 0 vdd vdd q_sdfrtn_1 sky130_fd_sc_hd__sdfrtn_1

* --------------------------------------------- flip-flops with a cleared D ---
* Scan inputs and selects are tied low, data enables high.
rclock_dfxtp_1 clock_pin clock_dfxtp_1 50
rreset_dfxtp_1 reset_pin reset_dfxtp_1 50
rdata_dfxtp_1  data_pin  data_dfxtp_1  1k
xclear_dfxtp_1 data_dfxtp_1 reset_dfxtp_1 0 0 vdd vdd d_dfxtp_1 sky130_fd_sc_hd__and2_0
xdfxtp_1 clock_dfxtp_1 d_dfxtp_1 0 0 vdd vdd q_dfxtp_1 sky130_fd_sc_hd__dfxtp_1

rclock_dfxtp_2 clock_pin clock_dfxtp_2 50
rreset_dfxtp_2 reset_pin reset_dfxtp_2 50
rdata_dfxtp_2  data_pin  data_dfxtp_2  1k
xclear_dfxtp_2 data_dfxtp_2 reset_dfxtp_2 0 0 vdd vdd d_dfxtp_2 sky130_fd_sc_hd__and2_0
xdfxtp_2 clock_dfxtp_2 d_dfxtp_2 0 0 vdd vdd q_dfxtp_2 sky130_fd_sc_hd__dfxtp_2

rclock_dfxtp_4 clock_pin clock_dfxtp_4 50
rreset_dfxtp_4 reset_pin reset_dfxtp_4 50
rdata_dfxtp_4  data_pin  data_dfxtp_4  1k
xclear_dfxtp_4 data_dfxtp_4 reset_dfxtp_4 0 0 vdd vdd d_dfxtp_4 sky130_fd_sc_hd__and2_0
xdfxtp_4 clock_dfxtp_4 d_dfxtp_4 0 0 vdd vdd q_dfxtp_4 sky130_fd_sc_hd__dfxtp_4

rclock_dfxbp_1 clock_pin clock_dfxbp_1 50
rreset_dfxbp_1 reset_pin reset_dfxbp_1 50
rdata_dfxbp_1  data_pin  data_dfxbp_1  1k
xclear_dfxbp_1 data_dfxbp_1 reset_dfxbp_1 0 0 vdd vdd d_dfxbp_1 sky130_fd_sc_hd__and2_0
xdfxbp_1 clock_dfxbp_1 d_dfxbp_1 0 0 vdd vdd q_dfxbp_1 qn_dfxbp_1 sky130_fd_sc_hd__dfxbp_1

rclock_dfxbp_2 clock_pin clock_dfxbp_2 50
rreset_dfxbp_2 reset_pin reset_dfxbp_2 50
rdata_dfxbp_2  data_pin  data_dfxbp_2  1k
xclear_dfxbp_2 data_dfxbp_2 reset_dfxbp_2 0 0 vdd vdd d_dfxbp_2 sky130_fd_sc_hd__and2_0
xdfxbp_2 clock_dfxbp_2 d_dfxbp_2 0 0 vdd vdd q_dfxbp_2 qn_dfxbp_2 sky130_fd_sc_hd__dfxbp_2

rclock_sdfxtp_1 clock_pin clock_sdfxtp_1 50
rreset_sdfxtp_1 reset_pin reset_sdfxtp_1 50
rdata_sdfxtp_1  data_pin  data_sdfxtp_1  1k
xclear_sdfxtp_1 data_sdfxtp_1 reset_sdfxtp_1 0 0 vdd vdd d_sdfxtp_1 sky130_fd_sc_hd__and2_0
xsdfxtp_1 clock_sdfxtp_1 d_sdfxtp_1 0 0 0 0 vdd vdd q_sdfxtp_1 sky130_fd_sc_hd__sdfxtp_1

rclock_sdfxtp_2 clock_pin clock_sdfxtp_2 50
rreset_sdfxtp_2 reset_pin reset_sdfxtp_2 50
rdata_sdfxtp_2  data_pin  data_sdfxtp_2  1k
xclear_sdfxtp_2 data_sdfxtp_2 reset_sdfxtp_2 0 0 vdd vdd d_sdfxtp_2 sky130_fd_sc_hd__and2_0
xsdfxtp_2 clock_sdfxtp_2 d_sdfxtp_2 0 0 0 0 vdd vdd q_sdfxtp_2 sky130_fd_sc_hd__sdfxtp_2

rclock_sdfxtp_4 clock_pin clock_sdfxtp_4 50
rreset_sdfxtp_4 reset_pin reset_sdfxtp_4 50
rdata_sdfxtp_4  data_pin  data_sdfxtp_4  1k
xclear_sdfxtp_4 data_sdfxtp_4 reset_sdfxtp_4 0 0 vdd vdd d_sdfxtp_4 sky130_fd_sc_hd__and2_0
xsdfxtp_4 clock_sdfxtp_4 d_sdfxtp_4 0 0 0 0 vdd vdd q_sdfxtp_4 sky130_fd_sc_hd__sdfxtp_4

rclock_sdfxbp_1 clock_pin clock_sdfxbp_1 50
rreset_sdfxbp_1 reset_pin reset_sdfxbp_1 50
rdata_sdfxbp_1  data_pin  data_sdfxbp_1  1k
xclear_sdfxbp_1 data_sdfxbp_1 reset_sdfxbp_1 0 0 vdd vdd d_sdfxbp_1 sky130_fd_sc_hd__and2_0
xsdfxbp_1 clock_sdfxbp_1 d_sdfxbp_1 0 0 0 0 vdd vdd q_sdfxbp_1 qn_sdfxbp_1 sky130_fd_sc_hd__sdfxbp_1

rclock_sdfxbp_2 clock_pin clock_sdfxbp_2 50
rreset_sdfxbp_2 reset_pin reset_sdfxbp_2 50
rdata_sdfxbp_2  data_pin  data_sdfxbp_2  1k
xclear_sdfxbp_2 data_sdfxbp_2 reset_sdfxbp_2 0 0 vdd vdd d_sdfxbp_2 sky130_fd_sc_hd__and2_0
xsdfxbp_2 clock_sdfxbp_2 d_sdfxbp_2 0 0 0 0 vdd vdd q_sdfxbp_2 qn_sdfxbp_2 sky130_fd_sc_hd__sdfxbp_2

rclock_edfxtp_1 clock_pin clock_edfxtp_1 50
rreset_edfxtp_1 reset_pin reset_edfxtp_1 50
rdata_edfxtp_1  data_pin  data_edfxtp_1  1k
xclear_edfxtp_1 data_edfxtp_1 reset_edfxtp_1 0 0 vdd vdd d_edfxtp_1 sky130_fd_sc_hd__and2_0
xedfxtp_1 clock_edfxtp_1 d_edfxtp_1 vdd 0 0 vdd vdd q_edfxtp_1 sky130_fd_sc_hd__edfxtp_1

rclock_edfxbp_1 clock_pin clock_edfxbp_1 50
rreset_edfxbp_1 reset_pin reset_edfxbp_1 50
rdata_edfxbp_1  data_pin  data_edfxbp_1  1k
xclear_edfxbp_1 data_edfxbp_1 reset_edfxbp_1 0 0 vdd vdd d_edfxbp_1 sky130_fd_sc_hd__and2_0
xedfxbp_1 clock_edfxbp_1 d_edfxbp_1 vdd 0 0 vdd vdd q_edfxbp_1 qn_edfxbp_1 sky130_fd_sc_hd__edfxbp_1

* -------------------------------------------------------------------- load ---
* Wire-load estimate of the logic's netlist, 2 fF plus 1 fF a pin: one pin on
* clock, reset and data, two on the cleared D and on each output.
cclock_dfrtp_1   clock_dfrtp_1   0 3f
cclock_dfrtp_2   clock_dfrtp_2   0 3f
cclock_dfrtp_4   clock_dfrtp_4   0 3f
cclock_dfrbp_1   clock_dfrbp_1   0 3f
cclock_dfrbp_2   clock_dfrbp_2   0 3f
cclock_dfrtn_1   clock_dfrtn_1   0 3f
cclock_sdfrtp_1  clock_sdfrtp_1  0 3f
cclock_sdfrtp_2  clock_sdfrtp_2  0 3f
cclock_sdfrtp_4  clock_sdfrtp_4  0 3f
cclock_sdfrbp_1  clock_sdfrbp_1  0 3f
cclock_sdfrbp_2  clock_sdfrbp_2  0 3f
cclock_sdfrtn_1  clock_sdfrtn_1  0 3f
cclock_dfxtp_1   clock_dfxtp_1   0 3f
cclock_dfxtp_2   clock_dfxtp_2   0 3f
cclock_dfxtp_4   clock_dfxtp_4   0 3f
cclock_dfxbp_1   clock_dfxbp_1   0 3f
cclock_dfxbp_2   clock_dfxbp_2   0 3f
cclock_sdfxtp_1  clock_sdfxtp_1  0 3f
cclock_sdfxtp_2  clock_sdfxtp_2  0 3f
cclock_sdfxtp_4  clock_sdfxtp_4  0 3f
cclock_sdfxbp_1  clock_sdfxbp_1  0 3f
cclock_sdfxbp_2  clock_sdfxbp_2  0 3f
cclock_edfxtp_1  clock_edfxtp_1  0 3f
cclock_edfxbp_1  clock_edfxbp_1  0 3f

creset_dfrtp_1   reset_dfrtp_1   0 3f
creset_dfrtp_2   reset_dfrtp_2   0 3f
creset_dfrtp_4   reset_dfrtp_4   0 3f
creset_dfrbp_1   reset_dfrbp_1   0 3f
creset_dfrbp_2   reset_dfrbp_2   0 3f
creset_dfrtn_1   reset_dfrtn_1   0 3f
creset_sdfrtp_1  reset_sdfrtp_1  0 3f
creset_sdfrtp_2  reset_sdfrtp_2  0 3f
creset_sdfrtp_4  reset_sdfrtp_4  0 3f
creset_sdfrbp_1  reset_sdfrbp_1  0 3f
creset_sdfrbp_2  reset_sdfrbp_2  0 3f
creset_sdfrtn_1  reset_sdfrtn_1  0 3f
creset_dfxtp_1   reset_dfxtp_1   0 3f
creset_dfxtp_2   reset_dfxtp_2   0 3f
creset_dfxtp_4   reset_dfxtp_4   0 3f
creset_dfxbp_1   reset_dfxbp_1   0 3f
creset_dfxbp_2   reset_dfxbp_2   0 3f
creset_sdfxtp_1  reset_sdfxtp_1  0 3f
creset_sdfxtp_2  reset_sdfxtp_2  0 3f
creset_sdfxtp_4  reset_sdfxtp_4  0 3f
creset_sdfxbp_1  reset_sdfxbp_1  0 3f
creset_sdfxbp_2  reset_sdfxbp_2  0 3f
creset_edfxtp_1  reset_edfxtp_1  0 3f
creset_edfxbp_1  reset_edfxbp_1  0 3f

cdata_dfrtp_1    data_dfrtp_1    0 3f
cdata_dfrtp_2    data_dfrtp_2    0 3f
cdata_dfrtp_4    data_dfrtp_4    0 3f
cdata_dfrbp_1    data_dfrbp_1    0 3f
cdata_dfrbp_2    data_dfrbp_2    0 3f
cdata_dfrtn_1    data_dfrtn_1    0 3f
cdata_sdfrtp_1   data_sdfrtp_1   0 3f
cdata_sdfrtp_2   data_sdfrtp_2   0 3f
cdata_sdfrtp_4   data_sdfrtp_4   0 3f
cdata_sdfrbp_1   data_sdfrbp_1   0 3f
cdata_sdfrbp_2   data_sdfrbp_2   0 3f
cdata_sdfrtn_1   data_sdfrtn_1   0 3f
cdata_dfxtp_1    data_dfxtp_1    0 3f
cdata_dfxtp_2    data_dfxtp_2    0 3f
cdata_dfxtp_4    data_dfxtp_4    0 3f
cdata_dfxbp_1    data_dfxbp_1    0 3f
cdata_dfxbp_2    data_dfxbp_2    0 3f
cdata_sdfxtp_1   data_sdfxtp_1   0 3f
cdata_sdfxtp_2   data_sdfxtp_2   0 3f
cdata_sdfxtp_4   data_sdfxtp_4   0 3f
cdata_sdfxbp_1   data_sdfxbp_1   0 3f
cdata_sdfxbp_2   data_sdfxbp_2   0 3f
cdata_edfxtp_1   data_edfxtp_1   0 3f
cdata_edfxbp_1   data_edfxbp_1   0 3f

cd_dfxtp_1       d_dfxtp_1       0 4f
cd_dfxtp_2       d_dfxtp_2       0 4f
cd_dfxtp_4       d_dfxtp_4       0 4f
cd_dfxbp_1       d_dfxbp_1       0 4f
cd_dfxbp_2       d_dfxbp_2       0 4f
cd_sdfxtp_1      d_sdfxtp_1      0 4f
cd_sdfxtp_2      d_sdfxtp_2      0 4f
cd_sdfxtp_4      d_sdfxtp_4      0 4f
cd_sdfxbp_1      d_sdfxbp_1      0 4f
cd_sdfxbp_2      d_sdfxbp_2      0 4f
cd_edfxtp_1      d_edfxtp_1      0 4f
cd_edfxbp_1      d_edfxbp_1      0 4f

cq_dfrtp_1       q_dfrtp_1       0 4f
cq_dfrtp_2       q_dfrtp_2       0 4f
cq_dfrtp_4       q_dfrtp_4       0 4f
cq_dfrbp_1       q_dfrbp_1       0 4f
cq_dfrbp_2       q_dfrbp_2       0 4f
cq_dfrtn_1       q_dfrtn_1       0 4f
cq_sdfrtp_1      q_sdfrtp_1      0 4f
cq_sdfrtp_2      q_sdfrtp_2      0 4f
cq_sdfrtp_4      q_sdfrtp_4      0 4f
cq_sdfrbp_1      q_sdfrbp_1      0 4f
cq_sdfrbp_2      q_sdfrbp_2      0 4f
cq_sdfrtn_1      q_sdfrtn_1      0 4f
cq_dfxtp_1       q_dfxtp_1       0 4f
cq_dfxtp_2       q_dfxtp_2       0 4f
cq_dfxtp_4       q_dfxtp_4       0 4f
cq_dfxbp_1       q_dfxbp_1       0 4f
cq_dfxbp_2       q_dfxbp_2       0 4f
cq_sdfxtp_1      q_sdfxtp_1      0 4f
cq_sdfxtp_2      q_sdfxtp_2      0 4f
cq_sdfxtp_4      q_sdfxtp_4      0 4f
cq_sdfxbp_1      q_sdfxbp_1      0 4f
cq_sdfxbp_2      q_sdfxbp_2      0 4f
cq_edfxtp_1      q_edfxtp_1      0 4f
cq_edfxbp_1      q_edfxbp_1      0 4f

cqn_dfrbp_1      qn_dfrbp_1      0 4f
cqn_dfrbp_2      qn_dfrbp_2      0 4f
cqn_sdfrbp_1     qn_sdfrbp_1     0 4f
cqn_sdfrbp_2     qn_sdfrbp_2     0 4f
cqn_dfxbp_1      qn_dfxbp_1      0 4f
cqn_dfxbp_2      qn_dfxbp_2      0 4f
cqn_sdfxbp_1     qn_sdfxbp_1     0 4f
cqn_sdfxbp_2     qn_sdfxbp_2     0 4f
cqn_edfxbp_1     qn_edfxbp_1     0 4f

* ------------------------------------------------------------ measurements ---
.options method=gear klu
.control
set flip_flops = ( dfrtp_1 dfrtp_2 dfrtp_4 dfrbp_1 dfrbp_2 dfrtn_1 sdfrtp_1 sdfrtp_2 sdfrtp_4 sdfrbp_1 sdfrbp_2 sdfrtn_1 dfxtp_1 dfxtp_2 dfxtp_4 dfxbp_1 dfxbp_2 sdfxtp_1 sdfxtp_2 sdfxtp_4 sdfxbp_1 sdfxbp_2 edfxtp_1 edfxbp_1 )
set inverted   = ( dfrbp_1 dfrbp_2 sdfrbp_1 sdfrbp_2 dfxbp_1 dfxbp_2 sdfxbp_1 sdfxbp_2 edfxbp_1 )

* Every node starts at 0 V with the supply ramping, as in the pump bench.
tran 0.1n 330n 0 1n uic

* Q is read 4 ns after the rising edges at 55, 85, 105, ... ns, before the
* next falling edge, in reset and then in the pattern of D
compose check_at    values 59n 89n 109n 129n 149n 169n 189n 209n 229n 249n 289n 309n
compose check_level values 0   1   0    1    0    1    0    1    0    0    1    0
.endc

.include $ROOT/benches/flip_flops_measure.spice
.include $ROOT/build/flip_flops/flip_flops_stress.spice

.end
