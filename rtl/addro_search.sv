// Successive-approximation trim search of the ring against REFCLK.
module addro_search #(
  parameter int WAIT   = 24,   // REFCLK periods from EN to the first count
  parameter int WINDOW = 32,   // REFCLK periods a count
  parameter int TARGET = 160   // counts at 2.0 GHz
) (
  input  logic       refclk,
  input  logic       div8,
  input  logic       en,
  input  logic       test_force,
  input  logic [4:0] trim,
  output logic [4:0] code,
  output logic       trim_done
);

  localparam int WIDTH = 10;          // count bits, saturating
  localparam logic [4:0] FIRST = 5'b10000;
  localparam logic [4:0] LAST = 5'b11111;
  localparam logic [WIDTH-1:0] GOAL = WIDTH'(TARGET);
  localparam logic [WIDTH-1:0] FULL = '1;

  typedef enum logic [2:0] {IDLE, SETTLE, GAP, COUNT, RETURN, DECIDE, DONE} state_t;

  state_t           state;
  logic [1:0]       reset_sync;
  logic             ready;
  logic [1:0]       force_sync;
  logic             force_on;
  logic [7:0]       timer;
  logic             gate;
  logic             cleared;        // returned flag seen low since the gate rose
  logic [1:0]       returned_sync;
  logic             returned;
  logic [WIDTH-1:0] result;
  logic [4:0]       trial;          // code on the bank, and the final code in DONE
  logic [4:0]       mask;           // SAR bit under trial
  logic             extra;          // the count after the five SAR bits
  logic [4:0]       kept;           // SAR code so far
  logic [WIDTH-1:0] kept_count;
  logic [WIDTH-1:0] last_count;

  logic [1:0]       gate_sync;
  logic             gate_seen;
  logic [WIDTH-1:0] count;
  logic             finished;

  logic             done_flop;
  logic             refclk_enable;
  logic             refclk_gated;
  logic             div8_enable;
  logic             div8_gated;

  // RESET AND INPUT SYNCHRONISERS
  always_ff @(posedge refclk or negedge en) begin
    if (!en) reset_sync <= 2'b00;
    else     reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ready = reset_sync[1];

  always_ff @(posedge refclk or negedge ready) begin
    if (!ready) force_sync <= 2'b00;
    else        force_sync <= {force_sync[0], test_force};
  end

  always_ff @(posedge refclk_gated or negedge ready) begin
    if (!ready) returned_sync <= 2'b00;
    else        returned_sync <= {returned_sync[0], finished};
  end

  assign force_on = force_sync[1];
  assign returned = returned_sync[1];

  // CLOCK GATES
  // The REFCLK side stops once the done flag is set, and in IDLE until TEST_FORCE is seen. returned_sync can
  // then go stale, which is harmless because it is read only after the 24-period wait.
  assign refclk_enable = (state != IDLE || force_on) && !(state == DONE && done_flop);

  // The DIV8 side runs exactly while one of its gated flops can change.
  assign div8_enable = gate_sync[1] || gate_seen;

  // EN falling clears the enables at any point of the period, but the gated flops are then held in reset.
  sg13g2_lgcp_1 refclk_gate (.CLK(refclk), .GATE(refclk_enable), .GCLK(refclk_gated));
  sg13g2_lgcp_1 div8_gate (.CLK(div8), .GATE(div8_enable), .GCLK(div8_gated));

  // DECISION
  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] value);
    return value >= GOAL ? value - GOAL : GOAL - value;
  endfunction

  function automatic logic [4:0] nearer(input logic [4:0] base, input logic [WIDTH-1:0] base_count,
                                        input logic [WIDTH-1:0] next_count);
    return distance(next_count) < distance(base_count) ? base + 5'd1 : base;
  endfunction

  logic             keep;
  logic [4:0]       sar_code;
  logic [WIDTH-1:0] sar_count;

  assign keep      = result >= GOAL;
  assign sar_code  = keep ? trial : kept;
  assign sar_count = keep ? result : kept_count;

  // REFERENCE DOMAIN
  always_ff @(posedge refclk_gated or negedge ready) begin
    if (!ready) begin
      state      <= IDLE;
      timer      <= '0;
      gate       <= 1'b0;
      cleared    <= 1'b0;
      result     <= '0;
      trial      <= FIRST;
      mask       <= FIRST;
      extra      <= 1'b0;
      kept       <= '0;
      kept_count <= '0;
      last_count <= '0;
    end else if (!force_on && state != DONE) begin
      state <= IDLE;
      gate  <= 1'b0;
      timer <= '0;
    end else begin
      if (state == SETTLE || state == COUNT) timer <= timer + 8'd1;

      case (state)
        IDLE: begin
          state <= SETTLE;
          timer <= '0;
          trial <= FIRST;
          mask  <= FIRST;
          extra <= 1'b0;
          kept  <= '0;
        end

        SETTLE, GAP: begin
          if (state == GAP || timer == 8'(WAIT - 1)) begin
            state   <= COUNT;
            timer   <= '0;
            gate    <= 1'b1;
            cleared <= 1'b0;
          end
        end

        COUNT: begin
          if (!returned) cleared <= 1'b1;
          if (timer == 8'(WINDOW - 1)) begin
            state <= RETURN;
            timer <= '0;
            gate  <= 1'b0;
          end
        end

        // RETURN has no time-out. A dead ring never returns its flag, and a count taken as zero would end
        // on code 0 with TRIM_DONE high, so the search waits here with TRIM_DONE low for the tester to fail it.
        RETURN: begin
          if (!returned) cleared <= 1'b1;
          if (cleared && returned) begin
            result <= count;
            state  <= DECIDE;
          end
        end

        DECIDE: begin
          timer <= '0;
          state <= GAP;

          if (!extra) begin
            kept       <= sar_code;
            kept_count <= sar_count;
            last_count <= result;

            if (mask != 5'b00001) begin
              mask  <= mask >> 1;
              trial <= sar_code | (mask >> 1);
            end else if (sar_code == LAST) begin
              trial <= LAST;
              state <= DONE;
            end else if (sar_code == 5'd0) begin
              // Code 0 is never a trial, so it gets a count of its own.
              trial <= 5'd0;
              extra <= 1'b1;
            end else if (!sar_code[0]) begin
              // The last trial was sar_code + 1, so its count is already in hand.
              trial <= nearer(sar_code, sar_count, result);
              state <= DONE;
            end else begin
              trial <= sar_code + 5'd1;
              extra <= 1'b1;
            end
          end else if (trial == kept) begin
            trial <= result < GOAL ? 5'd0 : nearer(5'd0, result, last_count);
            state <= DONE;
          end else begin
            trial <= nearer(kept, kept_count, result);
            state <= DONE;
          end
        end

        default: ;
      endcase
    end
  end

  // DIVIDED-CLOCK DOMAIN
  // The reset is released asynchronously to DIV8. That is safe because no flop here changes
  // state while the gate is low, and the gate is held low until well after the release.
  always_ff @(posedge div8 or negedge ready) begin
    if (!ready) gate_sync <= 2'b00;
    else        gate_sync <= {gate_sync[0], gate};
  end

  always_ff @(posedge div8_gated or negedge ready) begin
    if (!ready) begin
      gate_seen <= 1'b0;
      count     <= '0;
      finished  <= 1'b0;
    end else begin
      gate_seen <= gate_sync[1];

      // The synchronised rise clears the count and counts its own edge. The first flop of the gate must feed
      // only the second, because it can resolve late and leave some bits uncleared.
      if (gate_sync[1] && !gate_seen) begin
        count    <= WIDTH'(1);
        finished <= 1'b0;
      end else if (gate_sync[1]) begin
        if (count != FULL) count <= count + 1'b1;
      end else if (gate_seen) begin
        finished <= 1'b1;
      end
    end
  end

  // OUTPUTS
  // TRIM_DONE comes from a flop, because a decode of the state can glitch on the tester pin. EN gates the
  // outputs directly, so they are known from power-up before the first REFCLK edge.
  logic running;

  always_ff @(posedge refclk_gated or negedge ready) begin
    if (!ready) done_flop <= 1'b0;
    else        done_flop <= state == DONE;
  end

  assign running   = state != IDLE && state != DONE && force_on;
  assign trim_done = en && done_flop;
  assign code      = en && (state == DONE || running) ? trial : trim;

endmodule
