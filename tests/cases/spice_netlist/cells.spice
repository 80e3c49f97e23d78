* cells for the spice_netlist tests, ports only

.subckt cell_inv A VGND VNB VPB VPWR Y
.ends

.subckt cell_dff CLK D VGND VNB
+ VPB VPWR Q
.ends

.SUBCKT cell_buf VPWR VGND A X VPB VNB
.ENDS
