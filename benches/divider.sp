divider bench: output divider taps, step response and noise
* ----------------------------------------------------------------------------
* divider.sp  output divider ratios, tap settling and noise
* ----------------------------------------------------------------------------

.include $ROOT/spice/output_divider.spice
.include $ROOT/spice/regulation_comparator.spice

* ---------------------------------------------------------------- supplies ---
vsupply vdd 0 {vdd}
vvref   vref 0 1.2

* ---------------------------------------------------------------- stimulus ---
* Each select has a 4 us window. vout moves to the select's level as the
* window opens, steps up by 0.1 V in 100 ps 2 us into the window, and steps
* back 1 us later.
* The comparator clock runs at 100 MHz through every window, with 100 ps
* edges through 50 Ohm. Its edges fall on every multiple of 5 ns, so each
* step of vout starts together with a rising edge.
* Each ratio is read 2 us after its level change, and each step's final
* value 1 us after the step. The last window holds select0 at the 9.5 V
* budget.
vclock  clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock  clock_source clock 50

vselect0 select0 0 pwl(0 {vdd} 3.999u {vdd} 4u 0 15.999u 0 16u {vdd})
vselect1 select1 0 pwl(0 0 4.001u 0 4.002u {vdd} 7.999u {vdd} 8u 0)
vselect2 select2 0 pwl(0 0 8.001u 0 8.002u {vdd} 11.999u {vdd} 12u 0)
vselect3 select3 0 pwl(0 0 12.001u 0 12.002u {vdd} 15.999u {vdd} 16u 0)

vout vout 0 pwl(
+ 0       6.0   2u       6.0   2.0001u  6.1   3u       6.1   3.0001u  6.0
+ 4.01u   6.0   4.02u    6.25  6u       6.25  6.0001u  6.35  7u       6.35  7.0001u  6.25
+ 8.01u   6.25  8.02u    6.5   10u      6.5   10.0001u 6.6   11u      6.6   11.0001u 6.5
+ 12.01u  6.5   12.02u   6.75  14u      6.75  14.0001u 6.85  15u      6.85  15.0001u 6.75
+ 16.01u  6.75  16.3u    9.5   18u      9.5) ac 1

xdivider vout select0 select1 select2 select3 sense vdd 0 output_divider

* -------------------------------------------------------------------- load ---
xcomparator clock sense vref above vdd 0 regulation_comparator
cabove above 0 5f

* ------------------------------------------------------------ measurements ---
.save v(vout) v(sense) i(vout) v(xdivider.tap0) v(clock) v(above)

.options method=gear klu
.control
set num_threads = 1
set t_half      = 5n
set t_lead      = 20p
set t_kick_from = 1.9u
set t_kick_to   = 1.99u
set t_ratio     = ( 1.99u 5.99u 9.99u 13.99u )
set t_steps     = ( 2u 3u 6u 7u 10u 11u 14u 15u )
set t_hold      = 0.99u
set t_current   = 13.99u
set t_top       = 17.99u
set t_stop      = 18u
tran 1n $t_stop
.endc

.include $ROOT/benches/divider_measure.spice
.include $ROOT/build/stress/divider_stress.spice

* ------------------------------------------------------------------- noise ---
* KLU does not run .noise, so the sparse solver is set first. The operating
* point is that of time zero, select0 with vout at 6.0 V, where the string
* alone gives about 130 nV/rtHz at 27 C. The noise plots are saved by name
* because the .save list above would leave them empty.
.control
option sparse
save onoise_spectrum onoise_total inoise_spectrum inoise_total
noise v(sense) vout dec 5 100 1g
setplot noise1
* meas does not read noise plots; the sixth point of the sweep is 1 kHz
let noise_density = -1
if length(frequency) > 5
  if abs(frequency[5] / 1k - 1) < 1e-6
    let noise_density = onoise_spectrum[5]
  end
end
if noise_density > 0
  let noise_nv_rthz = noise_density * 1e9
  echo "noise_nv_rthz = $&noise_nv_rthz"
else
  echo "measure failed: noise density at 1 kHz"
end
.endc

.end
