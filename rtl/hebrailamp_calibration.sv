// Start-up offset calibration of hebrailamp by successive approximation of the trim code.
module hebrailamp_calibration #(
    parameter int START_CYCLES     = 40,  // settling in forced fast mode before the first bit
    parameter int RESET_CYCLES     = 20,  // 2 us at 10 MHz
    parameter int INTEGRATE_CYCLES = 50,  // 5 us at 10 MHz
    parameter int DECIDE_CYCLES    = 3    // from the strobe's fall to the decision, at least 3
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       cal_start,
    input  logic       load,
    input  logic [4:0] code_in,
    input  logic       bias_ok,
    input  logic       decision,
    output logic [4:0] code,
    output logic       cal,
    output logic       integrate,
    output logic       strobe,
    output logic       cal_done
);

  localparam logic [4:0] MID_CODE = 5'b10000;

  function automatic int larger(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  localparam int LONGEST = larger(larger(START_CYCLES, RESET_CYCLES), larger(INTEGRATE_CYCLES, DECIDE_CYCLES));
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

  typedef enum logic [2:0] {
    IDLE,
    WAIT_BIAS,
    START_DELAY,
    RESET_PHASE,
    INTEGRATE_PHASE,
    STROBE_PHASE,
    DECIDE_PHASE
  } state_t;

  // RESET SYNCHRONISER
  // Asserted at once, released on the second clock edge, so no register leaves reset
  // in a different cycle from the others.
  logic [1:0] reset_stages;
  logic       run_n;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) reset_stages <= 2'b00;
    else reset_stages <= {reset_stages[0], 1'b1};

  assign run_n = reset_stages[1];

  // INPUT SYNCHRONISERS
  logic [2:0] cal_start_sync;  // third stage for the rising edge
  logic [2:0] load_sync;
  logic [1:0] bias_ok_sync;
  logic [1:0] decision_sync;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      cal_start_sync <= '0;
      load_sync      <= '0;
      bias_ok_sync   <= '0;
      decision_sync  <= '0;
    end else begin
      cal_start_sync <= {cal_start_sync[1:0], cal_start};
      load_sync      <= {load_sync[1:0], load};
      bias_ok_sync   <= {bias_ok_sync[0], bias_ok};
      decision_sync  <= {decision_sync[0], decision};
    end

  logic start_request, load_request, bias_ready, out_high;

  assign start_request = cal_start_sync[1] & ~cal_start_sync[2];
  assign load_request  = load_sync[1] & ~load_sync[2];
  assign bias_ready    = bias_ok_sync[1];
  assign out_high      = decision_sync[1];

  // SEARCH
  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [2:0]             bit_index;
  logic                   code_loaded;
  logic                   begin_search;

  assign begin_search = bias_ready & (start_request | state == WAIT_BIAS);

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      state       <= IDLE;
      count       <= '0;
      bit_index   <= 3'd4;
      code        <= MID_CODE;
      code_loaded <= 1'b0;
      cal         <= 1'b0;
      integrate   <= 1'b0;
      strobe      <= 1'b0;
      cal_done    <= 1'b0;
    end else if (!code_loaded) begin
      code        <= code_in;
      code_loaded <= 1'b1;
    end else if (begin_search) begin
      state     <= START_DELAY;
      count     <= COUNT_WIDTH'(START_CYCLES - 1);
      bit_index <= 3'd4;
      code      <= MID_CODE;
      cal       <= 1'b1;
      integrate <= 1'b0;
      strobe    <= 1'b0;
      cal_done  <= 1'b0;
    end else if (start_request) begin
      state     <= WAIT_BIAS;
      count     <= '0;
      cal       <= 1'b0;
      integrate <= 1'b0;
      strobe    <= 1'b0;
      cal_done  <= 1'b0;
    end else if (load_request) begin
      // A load during a search ends it, and cal_done stays low.
      state     <= IDLE;
      count     <= '0;
      code      <= code_in;
      cal       <= 1'b0;
      integrate <= 1'b0;
      strobe    <= 1'b0;
    end else if (cal && !bias_ready) begin
      // Bias lost: the search starts again from the top once it is back.
      state     <= WAIT_BIAS;
      count     <= '0;
      cal       <= 1'b0;
      integrate <= 1'b0;
      strobe    <= 1'b0;
    end else if (count != '0) begin
      count <= count - 1'b1;
    end else begin
      case (state)
        START_DELAY: begin
          state <= RESET_PHASE;
          count <= COUNT_WIDTH'(RESET_CYCLES - 1);
        end
        RESET_PHASE: begin
          state     <= INTEGRATE_PHASE;
          count     <= COUNT_WIDTH'(INTEGRATE_CYCLES - 1);
          integrate <= 1'b1;
        end
        // integrate stays high through the strobe, so out holds its integrated level
        // while the comparator samples it.
        INTEGRATE_PHASE: begin
          state  <= STROBE_PHASE;
          strobe <= 1'b1;
        end
        STROBE_PHASE: begin
          state     <= DECIDE_PHASE;
          count     <= COUNT_WIDTH'(DECIDE_CYCLES - 1);
          integrate <= 1'b0;
          strobe    <= 1'b0;
        end
        // Out above the reference means a positive residual: the code is too high.
        DECIDE_PHASE: begin
          code[bit_index] <= ~out_high;
          if (bit_index == 3'd0) begin
            state    <= IDLE;
            cal      <= 1'b0;
            cal_done <= 1'b1;
          end else begin
            state               <= RESET_PHASE;
            count               <= COUNT_WIDTH'(RESET_CYCLES - 1);
            bit_index           <= bit_index - 1'b1;
            code[bit_index - 1] <= 1'b1;
          end
        end
        default: ;
      endcase
    end

endmodule
