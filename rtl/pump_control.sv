// ----------------------------------------------------------------------------
// pump_control.sv  enable sequencing and header ramp of the pump
// ----------------------------------------------------------------------------

module pump_control (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       enable,
  output logic       run,
  output logic       discharge,
  output logic [7:0] ramp,
  output logic       ready
);

  // Enable low clears every register without the clock, so a stopped clock
  // cannot keep the pump running. Only the rise of enable is synchronised.
  logic clear_n;
  assign clear_n = reset_n & enable;

  logic [1:0] enable_sync;
  logic [7:0] count;

  // enable synchroniser
  always_ff @(posedge clock or negedge clear_n)
    if (!clear_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], 1'b1};

  // discharge release, then run
  always_ff @(posedge clock or negedge clear_n)
    if (!clear_n) discharge <= 1'b1;
    else          discharge <= ~enable_sync[1];

  // Run is launched on the rising edge, while the clock is high, so the
  // phase generator sees no runt pulse on phase1.
  always_ff @(posedge clock or negedge clear_n)
    if (!clear_n) run <= 1'b0;
    else          run <= ~discharge;

  // cycles of run, saturating
  always_ff @(posedge clock or negedge clear_n)
    if (!clear_n)                        count <= 8'd0;
    else if (run && count != 8'hff)      count <= count + 8'd1;

  // header ramp, one segment every 8 cycles
  always_ff @(posedge clock or negedge clear_n)
    if (!clear_n)                        ramp <= 8'h00;
    else if (run && count[2:0] == 3'd7)  ramp <= {ramp[6:0], 1'b1};

  // ready timer
  always_ff @(posedge clock or negedge clear_n)
    if (!clear_n)                        ready <= 1'b0;
    else if (ramp[7] && count >= 8'd199) ready <= 1'b1;

endmodule
