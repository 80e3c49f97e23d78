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
  logic       gated_clock;

  // The first stage samples enable rather than a constant 1. Held in clear
  // with its input high, its master node fought the clear on every clock
  // cycle and drew 1.7 uA more at tt.
  always_ff @(posedge clock or negedge clear_n)
    if (!clear_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], enable};

  // The other registers are clocked only from the edge after the
  // synchroniser has passed enable until the pump has settled, which keeps a
  // running clock from drawing current while the pump is disabled or settled.
  // Their clear is released two edges before their first one, and they hold
  // their values while the gate is shut. The gate reopens if run, ready or
  // the count is upset, so the registers put themselves right.
  localparam logic [7:0] ReadyCount = 8'd200;

  logic clock_enable;
  assign clock_enable = enable_sync[1] & ~(ready & run & (count >= ReadyCount));

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clock),
    .GATE (clock_enable),
    .GCLK (gated_clock)
  );

  // The pull-downs are released as the synchroniser passes enable, one edge
  // before run rises.
  assign discharge = ~enable_sync[1];

  // Run is launched on the rising edge, while the clock is high, so the
  // phase generator sees no runt pulse on phase1.
  always_ff @(posedge gated_clock or negedge clear_n)
    if (!clear_n) run <= 1'b0;
    else          run <= enable_sync[1];

  // gated edges, one more than the cycles of run; the clock gate stops the
  // count at 201
  always_ff @(posedge gated_clock or negedge clear_n)
    if (!clear_n) count <= 8'd0;
    else          count <= count + 8'd1;

  // Header ramp decoded from the count: segments 0 to 3 at counts 8, 16, 24
  // and 32, segments 4 to 7 at 48, 64, 80 and 96. With one segment every 8
  // counts the swing outran the charging stack at ff_cold, and the stage-1
  // plates reached 2.01 V as the last segments turned on. Each segment input
  // only rises while the count climbs. At a carry it can dip for about a gate
  // delay (0.33 V at tt as the count passed 64 in the 8-count decode), which
  // the segment's gate inverter does not pass on. Registers here would cost
  // eight flip-flops, a third of the logic's transistors and of every
  // whole-pump run.
  for (genvar segment = 0; segment < 8; segment++) begin : header_ramp
    if (segment < 4) begin : early
      assign ramp[segment] = count[7:3] > 5'(segment);
    end else begin : late
      assign ramp[segment] = count[7:4] > 4'(segment - 2);
    end
  end

  // ready after 200 cycles of run; ready shuts the clock gate, so it holds
  always_ff @(posedge gated_clock or negedge clear_n)
    if (!clear_n) ready <= 1'b0;
    else          ready <= count >= ReadyCount;

endmodule
