* ----------------------------------------------------------------------------
* pump_tubs.spice  tub junctions of the four core stages
* ----------------------------------------------------------------------------

.subckt pump_tubs v0 v1 v2 v3 vout vss

* Magic's rules extract no tub junction, so the junctions of the drawn core
* sit here, beside it. Each stage of layout/pump_core.tcl has a p-well of
* 9.63 x 6.20 um on its input in a deep n-well of 11.69 x 15.92 um on its
* output.

* p-well to deep n-well
* The kit pw2dn model has a series resistance of 15 pOhm at this area, and
* between two live nodes it drives ngspice to femtosecond steps. The junction
* is therefore carried as its kit capacitance at 1.4 V reverse bias. The
* junction is forward-biased at every enable (datasheet, section 7), and this
* capacitance carries no forward current, so the benches show the forward
* step but not its current.
CPW1 v0 v1   24f
CPW2 v1 v2   24f
CPW3 v2 v3   24f
CPW4 v3 vout 24f

* deep n-well to substrate
XDNW1 vss v1   sky130_fd_pr__model__parasitic__diode_ps2dn area=186.1 perim=55.22
XDNW2 vss v2   sky130_fd_pr__model__parasitic__diode_ps2dn area=186.1 perim=55.22
XDNW3 vss v3   sky130_fd_pr__model__parasitic__diode_ps2dn area=186.1 perim=55.22
XDNW4 vss vout sky130_fd_pr__model__parasitic__diode_ps2dn area=186.1 perim=55.22

.ends pump_tubs
