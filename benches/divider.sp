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
* In the product the level is taken only while the pump is disabled, and the
* comparator runs for as long as the pump does. Each timed step therefore
* starts with the select held and the clock running for 5 us or more, long
* enough for the string to recover from the select change and from the
* comparator start-up. Taps 0 and 3 are stepped up and back by 0.1 V in
* 100 ps, each step held for 1 us. Taps 1 and 2 are held for 1.5 us each for
* their ratios only. The last window holds select0 at the 9.5 V budget.
*
*   window   select  vout      steps
*   0-8 us   0       6.0 V     6 us up, 7 us down
*   8-9.5    1       6.25 V
*   9.5-11   2       6.5 V
*   11-18    3       6.75 V    16 us up, 17 us down
*   18-20    0       9.5 V
*
* The comparator clock runs at 100 MHz throughout, with 100 ps edges through
* 50 Ohm. Its edges fall on every multiple of 5 ns, so each step of vout
* starts together with a rising edge.
vclock  clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock  clock_source clock 50

vselect0 select0 0 pwl(0 {vdd} 7.999u {vdd} 8u 0 17.999u 0 18u {vdd})
vselect1 select1 0 pwl(0 0 8.001u 0 8.002u {vdd} 9.499u {vdd} 9.5u 0)
vselect2 select2 0 pwl(0 0 9.501u 0 9.502u {vdd} 10.999u {vdd} 11u 0)
vselect3 select3 0 pwl(0 0 11.001u 0 11.002u {vdd} 17.999u {vdd} 18u 0)

vout vout 0 pwl(
+ 0       6.0   6u       6.0   6.0001u  6.1   7u       6.1   7.0001u  6.0
+ 8.01u   6.0   8.02u    6.25
+ 9.51u   6.25  9.52u    6.5
+ 11.01u  6.5   11.02u   6.75  16u      6.75  16.0001u 6.85  17u      6.85  17.0001u 6.75
+ 18.01u  6.75  18.3u    9.5   20u      9.5) ac 1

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
set t_kick_from = 5.9u
set t_kick_to   = 5.99u
set t_ratio     = ( 5.99u 9.49u 10.99u 15.99u )
set t_steps     = ( 6u 7u 16u 17u )
set t_hold      = 0.99u
set t_current   = 15.99u
set t_top       = 19.99u
set t_stop      = 20u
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
