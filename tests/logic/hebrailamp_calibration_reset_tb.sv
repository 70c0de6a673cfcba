`timescale 1ns / 1ps

module hebrailamp_calibration_reset_tb;

  localparam real CLOCK_PERIOD = 100.0;
  localparam int RUN_CYCLES = 3000;
  localparam int OUTPUT_BITS = 9;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       reset_n;
  logic       cal_start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = 5'b01101;
  logic       bias_ok = 1'b1;
  logic       decision = 1'b0;
  logic [4:0] code;
  logic       cal, integrate, strobe, cal_done;

  hebrailamp_calibration dut (.*);

  always #(CLOCK_PERIOD / 2) if (clock_running) clk = ~clk;

  // UNKNOWN OUTPUTS
  // Every sample after the first reset is checked; an output bit counts once however often it is unknown.
  logic [OUTPUT_BITS-1:0] seen_unknown = '0;
  int samples = 0;

  function automatic string output_name(input int index);
    case (index)
      0: return "cal_done";
      1: return "strobe";
      2: return "integrate";
      3: return "cal";
      default: return $sformatf("code[%0d]", index - 4);
    endcase
  endfunction

  task automatic sample(input string when);
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {code, cal, integrate, strobe, cal_done};
    samples++;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !seen_unknown[index]) begin
        seen_unknown[index] = 1'b1;
        $display("unknown: %s is %b %s", output_name(index), outputs[index], when);
      end
  endtask

  always @(negedge clk) if (clock_running) sample("on a clock");

  // COMPARATOR STAND-IN
  // Decisions from a fixed-seed sequence, held from one strobe to the next.
  logic [7:0] sequence_state = 8'hA7;
  always @(posedge strobe) begin
    sequence_state = {sequence_state[6:0], sequence_state[7] ^ sequence_state[5] ^ sequence_state[4] ^ sequence_state[3]};
    decision <= #150 sequence_state[0];
  end

  initial begin
    // Reset with the clock stopped: the outputs must settle with no clock edge.
    reset_n = 1'b1;
    #(10.0);
    reset_n = 1'b0;
    #(1.0);
    sample("1 ns into reset, clock stopped");
    #(200.0);
    sample("200 ns into reset, clock stopped");

    // Reset held over running clocks, released between edges.
    clock_running = 1'b1;
    repeat (10) @(posedge clk);
    #(17.0);
    reset_n = 1'b1;

    // A search, a load and a second search cut by reset.
    repeat (20) @(posedge clk);
    cal_start = 1'b1;
    repeat (10) @(posedge clk);
    cal_start = 1'b0;
    repeat (500) @(posedge clk);
    load = 1'b1;
    repeat (10) @(posedge clk);
    load = 1'b0;
    cal_start = 1'b1;
    repeat (300) @(posedge clk);
    #(33.0);
    reset_n = 1'b0;
    #(1.0);
    sample("1 ns into a reset during a search");
    repeat (5) @(posedge clk);
    #(41.0);
    reset_n = 1'b1;

    // cal_start still high at release starts a search.
    repeat (RUN_CYCLES) @(posedge clk);

    $display("note: %0d samples", samples);
    $display("reset_unknowns = %0d", $countones(seen_unknown));
    $finish;
  end

endmodule
