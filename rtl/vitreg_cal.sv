// -----------------------------------------------------------------------------
// vitreg_cal.sv                  trim search, tracking and follow logic
// -----------------------------------------------------------------------------

module vitreg_cal #(
  parameter int unsigned TRACK_PERIOD = 65536
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       track,
  input  logic       follow,
  input  logic       done_in,
  input  logic [5:0] code_in,
  output logic [5:0] trim,
  output logic [5:0] code,
  output logic       cal,
  output logic       cmpen,
  output logic       done
);

  localparam int unsigned SETTLE_CYCLES = 10;
  localparam int unsigned LISTEN_CYCLES = 256;
  localparam logic [5:0]  RESET_CODE    = 6'b100000;
  localparam int unsigned PERIOD_BITS   = $clog2(TRACK_PERIOD);

  typedef enum logic [1:0] {
    SETTLE = 2'd0,
    LISTEN = 2'd1,
    SEARCH = 2'd2,
    HOLD   = 2'd3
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
  // mode pins and the leader's outputs
  // ---------------------------------------------------------------------------

  // The leader may run from another clock, so its code is taken only when
  // two synchronised samples agree and its done is high.
  logic [1:0] track_sync;
  logic [1:0] follow_sync;
  logic [1:0] done_in_sync;
  logic [5:0] code_in_first;
  logic [5:0] code_in_second;
  logic       leader_stable;
  logic       leader_ready;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      track_sync     <= 2'b00;
      follow_sync    <= 2'b00;
      done_in_sync   <= 2'b00;
      code_in_first  <= RESET_CODE;
      code_in_second <= RESET_CODE;
    end else begin
      track_sync     <= {track_sync[0], track};
      follow_sync    <= {follow_sync[0], follow};
      done_in_sync   <= {done_in_sync[0], done_in};
      code_in_first  <= code_in;
      code_in_second <= code_in_first;
    end
  end

  assign leader_stable = (code_in_first == code_in_second);
  assign leader_ready  = done_in_sync[1] && leader_stable;

  // ---------------------------------------------------------------------------
  // search, follow and tracking state machine
  // ---------------------------------------------------------------------------

  // cmp is sampled directly, without a synchroniser. It is the comparator's
  // answer to a trim set by this clock two edges earlier and has settled more
  // than a cycle before it is sampled. A synchroniser would deliver it one
  // edge too late for the two-cycle slot.

  state_t                 state;
  logic [8:0]             wait_count;
  logic [5:0]             trial;
  logic                   second;
  logic [PERIOD_BITS-1:0] period_count;
  logic                   testing;
  logic                   test_up;

  logic period_end;
  logic test_allowed;

  assign period_end   = (period_count == PERIOD_BITS'(TRACK_PERIOD - 1));
  assign test_allowed = test_up ? (code != 6'd63) : (code != 6'd0);

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state        <= SETTLE;
      wait_count   <= '0;
      trial        <= RESET_CODE;
      second       <= 1'b0;
      period_count <= '0;
      testing      <= 1'b0;
      test_up      <= 1'b0;
      trim         <= RESET_CODE;
      code         <= RESET_CODE;
      cal          <= 1'b1;
      cmpen        <= 1'b1;
      done         <= 1'b0;
    end else begin
      unique case (state)

        // bias and reference settle
        SETTLE: begin
          wait_count <= wait_count + 9'd1;
          cmpen      <= ~follow_sync[1];
          if (follow_sync[1] && leader_stable)
            trim <= code_in_second;
          if (wait_count == 9'(SETTLE_CYCLES - 1)) begin
            if (follow_sync[1]) state <= LISTEN;
            else                state <= SEARCH;
          end
        end

        // follower waits for a kept code of its leader
        // The trim follows the leader's pins while it waits, because they show
        // the kept code an edge before the leader's done. A code copied at
        // done alone moved the output too late for the filter to open on it.
        LISTEN: begin
          wait_count <= wait_count + 9'd1;
          if (leader_ready) begin
            trim  <= code_in_second;
            code  <= code_in_second;
            cal   <= 1'b0;
            state <= HOLD;
          end else if (wait_count == 9'(LISTEN_CYCLES - 1)) begin
            trim  <= RESET_CODE;
            cmpen <= 1'b1;
            state <= SEARCH;
          end else if (leader_stable) begin
            trim <= code_in_second;
          end
        end

        // one bit per two cycles, cleared when VREF is above VBG
        SEARCH: begin
          second <= ~second;
          if (second) begin
            if (trial[0]) begin
              trim  <= cmp ? trim & ~trial : trim;
              code  <= cmp ? trim & ~trial : trim;
              cal   <= 1'b0;
              cmpen <= 1'b0;
              state <= HOLD;
            end else begin
              trim  <= (cmp ? trim & ~trial : trim) | (trial >> 1);
              trial <= trial >> 1;
            end
          end
        end

        // done one edge after cal falls, then track or follow
        HOLD: begin
          done <= 1'b1;

          if (done && (track_sync[1] || testing))
            period_count <= period_end ? '0 : period_count + 1'b1;

          if (testing) begin
            second <= ~second;
            if (second) begin
              testing <= 1'b0;
              cmpen   <= 1'b0;
              test_up <= ~test_up;
              if (test_up && !cmp) begin
                code <= code + 6'd1;
                trim <= code + 6'd1;
              end else if (!test_up && cmp) begin
                code <= code - 6'd1;
                trim <= code - 6'd1;
              end else begin
                trim <= code;
              end
            end
          end else if (track_sync[1]) begin
            // no down test at code 0 and no up test at 63
            if (done && period_end) begin
              if (test_allowed) begin
                testing <= 1'b1;
                cmpen   <= 1'b1;
                trim    <= test_up ? code + 6'd1 : code - 6'd1;
              end else begin
                test_up <= ~test_up;
              end
            end
          end else if (follow_sync[1] && leader_ready) begin
            trim <= code_in_second;
            code <= code_in_second;
          end
        end

        default: state <= HOLD;
      endcase
    end
  end

endmodule
