// -----------------------------------------------------------------------------
// vitreg_cal.sv                  trim code successive-approximation search
// -----------------------------------------------------------------------------

module vitreg_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       cal,
  output logic       done
);

  localparam int unsigned SETTLE_CYCLES = 10;

  typedef enum logic [1:0] {
    SETTLE = 2'd0,
    SEARCH = 2'd1,
    FINISH = 2'd2
  } state_t;

  // ---------------------------------------------------------------------------
  // reset synchroniser
  // ---------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // search state machine
  // ---------------------------------------------------------------------------

  // cmp is sampled directly, without a synchroniser. It is the comparator's
  // answer to a code set by this clock two edges earlier and has settled more
  // than a cycle before it is sampled. A two-stage synchroniser would deliver
  // it one edge too late for the two-cycle bit slot.

  state_t     state;
  logic [3:0] settle_count;
  logic [5:0] trial;
  logic       second;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state        <= SETTLE;
      settle_count <= '0;
      trial        <= 6'b100000;
      second       <= 1'b0;
      code         <= 6'b100000;
      cal          <= 1'b1;
      done         <= 1'b0;
    end else begin
      unique case (state)
        SETTLE: begin
          settle_count <= settle_count + 4'd1;
          if (settle_count == 4'(SETTLE_CYCLES - 1)) begin
            state <= SEARCH;
            code  <= code | trial;
          end
        end

        SEARCH: begin
          second <= ~second;
          if (second) begin
            // keep the bit unless VREF is above VBG
            if (trial[0]) begin
              code  <= cmp ? code & ~trial : code;
              cal   <= 1'b0;
              state <= FINISH;
            end else begin
              code  <= (cmp ? code & ~trial : code) | (trial >> 1);
              trial <= trial >> 1;
            end
          end
        end

        FINISH: done <= 1'b1;

        default: state <= FINISH;
      endcase
    end
  end

endmodule
