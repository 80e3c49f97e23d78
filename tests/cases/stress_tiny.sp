stress case: two 1.8 V devices, one thick-oxide switch, one MIM
* ----------------------------------------------------------------------------
* stress_tiny.sp  known terminal-pair stress
* ----------------------------------------------------------------------------
* Expected maxima: 1.8 V devices 1.9 V (xlow.xn, a to c), g5v0d10v5 devices
* 9.0 V (xhigh, h to 0), MIM 7.8 V (xcap, a to h at 2 ns).

.subckt low_pair a b c vss
xn a b c vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xp b c a a   sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends low_pair

xlow  na nb nc 0 low_pair
xhigh nh na 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xcap  na nh sky130_fd_pr__cap_mim_m3_1 w=10 l=10
rload nh 0 1k

va na 0 pwl(0 0 1n 1.2 2n 1.2)
vb nb 0 pwl(0 0 1n 0.4 2n 0.4)
vc nc 0 pwl(0 0 1n -0.7 2n -0.7)
vh nh 0 pwl(0 0 1n 3.7 2n 9.0)

.control
tran 10p 2n
.endc
.end
