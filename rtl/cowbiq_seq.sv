// Self-test sequencer of the cowbiq receive macro.
`timescale 1ns/1ps

module cowbiq_seq (
  input  logic CLK,     // 20 MHz test clock
  input  logic RSTN,
  input  logic TEST,    // asynchronous
  input  logic CMPHI,   // asynchronous
  input  logic CMPLO,   // asynchronous
  output logic TMODE,
  output logic INJEN,
  output logic INJNEG,
  output logic QSEL,
  output logic TDONE,
  output logic TPASS
);

  // WAITS
  // Samples are captured by all_inside (TPASS for the last) on the rising edge given below,
  // counted from the edge of the change before it. S0 is the edge at which TMODE and INJEN
  // rise, one edge after synchronised TEST goes high.
  //   I, +It   S0 + 16   16 edges after INJEN rises
  //   Q, +It   S0 + 20    4 edges after QSEL rises
  //   I, -It   S0 + 36   16 edges after INJNEG rises and QSEL falls
  //   Q, -It   S0 + 40    4 edges after QSEL rises, TDONE and TPASS rise on this edge
  // Two cycles of each wait go to the comparator synchronisers. The window output must
  // therefore be settled 2 cycles (100 ns) after a QSEL change and 14 cycles after a
  // current step, less clock-to-output and setup.
  localparam int SETTLE_CYCLES = 16;
  localparam int SELECT_CYCLES = 4;
  localparam int COUNT_BITS    = $clog2(SETTLE_CYCLES);

  typedef enum logic [1:0] {IDLE, RUN, DONE} state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) reset_sync <= 2'b00;
    else       reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  logic [1:0] test_sync, cmphi_sync, cmplo_sync;
  logic       test_on, in_window;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      test_sync  <= 2'b00;
      cmphi_sync <= 2'b00;
      cmplo_sync <= 2'b00;
    end else begin
      test_sync  <= {test_sync[0], TEST};
      cmphi_sync <= {cmphi_sync[0], CMPHI};
      cmplo_sync <= {cmplo_sync[0], CMPLO};
    end

  assign test_on = test_sync[1];
  assign in_window = cmplo_sync[1] & ~cmphi_sync[1];

  // SEQUENCE
  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [1:0]            step;         // next sample: I+, Q+, I-, Q-
  logic                  all_inside;   // every sample so far inside

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      step       <= 2'd0;
      all_inside <= 1'b0;
      TMODE      <= 1'b0;
      INJEN      <= 1'b0;
      TDONE      <= 1'b0;
      TPASS      <= 1'b0;
    end else if (test_on) begin
      case (state)
        IDLE: begin
          state      <= RUN;
          count      <= COUNT_BITS'(SETTLE_CYCLES - 1);
          step       <= 2'd0;
          all_inside <= 1'b1;
          TMODE      <= 1'b1;
          INJEN      <= 1'b1;
        end

        RUN:
          if (count != '0) begin
            count <= count - 1'b1;
          end else begin
            step       <= step + 2'd1;
            all_inside <= all_inside & in_window;
            count      <= step[0] ? COUNT_BITS'(SETTLE_CYCLES - 1)
                                  : COUNT_BITS'(SELECT_CYCLES - 1);
            if (step == 2'd3) begin
              state <= DONE;
              count <= '0;
              INJEN <= 1'b0;
              TDONE <= 1'b1;
              TPASS <= all_inside & in_window;
            end
          end

        default: ;
      endcase
    end else begin
      // TEST low, or unknown in simulation, holds the sequencer idle.
      state      <= IDLE;
      count      <= '0;
      step       <= 2'd0;
      all_inside <= 1'b0;
      TMODE      <= 1'b0;
      INJEN      <= 1'b0;
      TDONE      <= 1'b0;
      TPASS      <= 1'b0;
    end

  // The step that comes after Q- is 0 again, so QSEL and INJNEG are low once the run is done.
  assign QSEL   = step[0];
  assign INJNEG = step[1];

endmodule
