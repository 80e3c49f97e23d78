// ----------------------------------------------------------------------------
// pump_control_tb.sv  self-checking testbench of the control logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_control_tb;

  // Edges counted from the first rising clock edge after enable rises
  localparam int DischargeEdge = 2;
  localparam int RunEdge       = 3;
  localparam int StepCycles    = 8;
  localparam int ReadyCycles   = 200;
  localparam real HalfPeriod   = 5.0;

  logic       clock = 1'b0;
  logic       reset_n;
  logic       enable;
  logic       run;
  logic       discharge;
  logic [7:0] ramp;
  logic       ready;

  bit clock_running = 1'b0;
  int failures = 0;
  int unknown_outputs = 0;
  int edge_count = 0;
  int gated_edges = 0;

  pump_control dut (
    .clock     (clock),
    .reset_n   (reset_n),
    .enable    (enable),
    .run       (run),
    .discharge (discharge),
    .ramp      (ramp),
    .ready     (ready)
  );

  always #(HalfPeriod) if (clock_running) clock = ~clock;

  always @(posedge dut.gated_clock) gated_edges++;

  // ------------------------------------------------------------------------
  // Reference model and checks
  // ------------------------------------------------------------------------

  // count at which header segment k turns on: 8, 16, 24, 32, then 48 to 96
  function automatic int ramp_count(input int k);
    return (k < 4) ? StepCycles * (k + 1) : 2 * StepCycles * (k - 1);
  endfunction

  function automatic logic [10:0] expected_outputs(input int edges);
    int       run_cycles;
    int       segments;
    logic [7:0] thermometer;
    run_cycles = edges - RunEdge;
    segments   = 0;
    for (int k = 0; k < 8; k++)
      if (run_cycles + 1 >= ramp_count(k)) segments = k + 1;
    thermometer = 8'((9'd1 << segments) - 9'd1);
    return {edges >= RunEdge, edges < DischargeEdge, thermometer,
            run_cycles >= ReadyCycles};
  endfunction

  localparam logic [10:0] Cleared = {1'b0, 1'b1, 8'h00, 1'b0};

  task automatic check_outputs(input logic [10:0] want, input string where);
    logic [10:0] seen;
    seen = {run, discharge, ramp, ready};
    for (int i = 0; i < 11; i++)
      if (seen[i] !== 1'b0 && seen[i] !== 1'b1) unknown_outputs++;
    if (seen !== want) begin
      failures++;
      $display("FAIL %0t %s: run %b discharge %b ramp %b ready %b, expected %b %b %b %b",
               $time, where, run, discharge, ramp, ready,
               want[10], want[9], want[8:1], want[0]);
    end
  endtask

  // Step to just after the next rising edge and compare with the model.
  task automatic step_and_check(input int cycles, input string where);
    repeat (cycles) begin
      @(posedge clock);
      #1;
      edge_count++;
      check_outputs(expected_outputs(edge_count), where);
    end
  endtask

  // Inputs change between edges, away from the rising edge.
  task automatic raise_enable();
    @(negedge clock);
    #1 enable = 1'b1;
    edge_count = 0;
    gated_edges = 0;
  endtask

  // The gated registers must see no edge and keep their cleared state.
  task automatic check_gated_hold(input int cycles, input string where);
    int edges_before;
    edges_before = gated_edges;
    repeat (cycles) @(posedge clock);
    #1 check_outputs(Cleared, where);
    if (gated_edges != edges_before) begin
      failures++;
      $display("FAIL %0t %s: %0d gated clock edges, expected none",
               $time, where, gated_edges - edges_before);
    end
    if (dut.count !== 8'd0) begin
      failures++;
      $display("FAIL %0t %s: count %h, expected 00", $time, where, dut.count);
    end
  endtask

  // The registers must be settled again within the given cycles, and the
  // gate shut once more.
  task automatic check_recovery(input int cycles, input string where);
    int edges_before;
    repeat (cycles + 1) @(posedge clock);
    #1 check_outputs(expected_outputs(RunEdge + ReadyCycles), where);
    edges_before = gated_edges;
    repeat (20) @(posedge clock);
    #1 check_outputs(expected_outputs(RunEdge + ReadyCycles), where);
    if (gated_edges != edges_before || dut.count < 8'(ReadyCycles)) begin
      failures++;
      $display("FAIL %0t %s: %0d gated edges after recovery, count %0d",
               $time, where, gated_edges - edges_before, dut.count);
    end
  endtask

  task automatic record_edge(input string name, input int seen, input int want);
    $display("%-14s at edge %3d, expected %3d", name, seen, want);
    if (seen != want) failures++;
  endtask

  // ------------------------------------------------------------------------
  // Stimulus
  // ------------------------------------------------------------------------

  initial begin
    int discharge_fall;
    int first_gated;
    int gated_at_ready;
    int rise_run;
    int rise_ready;
    int rise_ramp [8];

    // reset with the clock stopped
    #2 reset_n = 1'b0;
    #0.01 check_outputs(Cleared, "reset without clock");
    #3 enable = 1'b1;
    #0.01 check_outputs(Cleared, "reset low, enable high, no clock");

    // reset held through clock edges
    clock_running = 1'b1;
    check_gated_hold(5, "reset low, clock running");
    @(negedge clock);
    enable = 1'b0;
    #1 reset_n = 1'b1;
    check_gated_hold(20, "enable low, clock running");

    // enable sequence with exact edge counts
    raise_enable();
    discharge_fall = 0;
    first_gated    = 0;
    rise_run           = 0;
    rise_ready         = 0;
    foreach (rise_ramp[k]) rise_ramp[k] = 0;
    repeat (RunEdge + ReadyCycles + 20) begin
      step_and_check(1, "enable sequence");
      if (!discharge && discharge_fall == 0) discharge_fall = edge_count;
      if (gated_edges > 0 && first_gated == 0)   first_gated = edge_count;
      if (run && rise_run == 0)                  rise_run = edge_count;
      if (ready && rise_ready == 0)              rise_ready = edge_count;
      foreach (rise_ramp[k])
        if (ramp[k] && rise_ramp[k] == 0) rise_ramp[k] = edge_count;
    end
    record_edge("gated clock", first_gated, RunEdge);
    record_edge("discharge low", discharge_fall, DischargeEdge);
    record_edge("run high", rise_run, RunEdge);
    foreach (rise_ramp[k])
      record_edge($sformatf("ramp[%0d] high", k), rise_ramp[k], RunEdge + ramp_count(k) - 1);
    record_edge("ready high", rise_ready, RunEdge + ReadyCycles);
    record_edge("last gated", RunEdge + gated_edges - 1, RunEdge + ReadyCycles);

    // gate shut by ready, count and outputs hold
    gated_at_ready = gated_edges;
    step_and_check(300, "after ready");
    if (dut.count !== 8'(ReadyCycles + 1)) begin
      failures++;
      $display("FAIL count %0d, expected %0d after ready", dut.count, ReadyCycles + 1);
    end
    if (gated_edges != gated_at_ready) begin
      failures++;
      $display("FAIL %0d gated clock edges after ready, expected none", gated_edges - gated_at_ready);
    end

    // upsets while settled
    #2 force dut.run = 1'b0;
    #0.1 release dut.run;
    check_recovery(1, "run upset after ready");
    #2 force dut.count = 8'd0;
    #0.1 release dut.count;
    check_recovery(ReadyCycles, "count upset after ready");

    // enable dropped when ready, then mid-ramp, away from any edge
    #1.6 enable = 1'b0;
    #0.01 check_outputs(Cleared, "enable dropped when ready");
    raise_enable();
    step_and_check(RunEdge + 3 * StepCycles + 2, "second enable");
    #2.3 enable = 1'b0;
    #0.01 check_outputs(Cleared, "enable dropped mid-ramp");
    check_gated_hold(20, "enable low after mid-ramp drop");

    // re-enable starts the ramp from the beginning; ready upset mid-ramp
    raise_enable();
    step_and_check(RunEdge + 150, "re-enable");
    #2 force dut.ready = 1'b1;
    #0.1 release dut.ready;
    step_and_check(ReadyCycles - 150 + 4, "ready upset mid-ramp");

    // clock stopped high, then enable dropped
    @(posedge clock);
    edge_count++;
    clock_running = 1'b0;
    #1 check_outputs(expected_outputs(edge_count), "clock stopped high");
    if (clock !== 1'b1) begin
      failures++;
      $display("FAIL clock did not stop high");
    end
    #200 check_outputs(expected_outputs(edge_count), "clock stopped, enable high");
    enable = 1'b0;
    #0.01 check_outputs(Cleared, "enable dropped, clock stopped high");
    #100 check_outputs(Cleared, "enable low, clock stopped high");

    // clock stopped low mid-ramp, then reset_n dropped
    clock_running = 1'b1;
    raise_enable();
    step_and_check(RunEdge + 5 * StepCycles + 3, "enable before stop low");
    @(negedge clock);
    clock_running = 1'b0;
    #50 check_outputs(expected_outputs(edge_count), "clock stopped low");
    reset_n = 1'b0;
    #0.01 check_outputs(Cleared, "reset_n dropped, clock stopped low");
    #50 reset_n = 1'b1;
    #0.01 check_outputs(Cleared, "reset_n released, clock stopped low");
    #50 enable = 1'b0;
    #0.01 check_outputs(Cleared, "enable dropped, clock stopped low");

    // reset_n dropped while running
    clock_running = 1'b1;
    raise_enable();
    step_and_check(RunEdge + 2 * StepCycles, "enable before reset");
    #3.7 reset_n = 1'b0;
    #0.01 check_outputs(Cleared, "reset_n dropped while running");
    check_gated_hold(4, "reset_n low, clock running");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Watchdog against a hung bench
  initial begin
    #100us;
    $display("FAIL watchdog");
    $display("failures = %0d", failures + 1);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

// ----------------------------------------------------------------------------
// Behavioural model of the kit clock gate
// ----------------------------------------------------------------------------
// Left out when the kit's own Verilog models are compiled in, with
// KIT_CELL_MODELS and FUNCTIONAL defined.

`ifndef KIT_CELL_MODELS
module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic gate_latched;

  always_latch
    if (!CLK) gate_latched = GATE;

  assign GCLK = CLK & gate_latched;

endmodule
`endif
