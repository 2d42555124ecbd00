// Production self-test sequencer of the huedisc channel. A rising edge on start raises test_en, waits
// ENTRY_CYCLES for the DAC to settle, runs an injection frame of n_slots slots whose occupied slots the
// LFSR picks (inj_level, set on the falling edge), the latency + 1 slots after it and a dark frame of
// d_slots slots, then drops test_en and raises done. The rising edge that ends slot k takes hit as the
// channel's read of slot k, the counts follow the window rule and saturate, and while done is high
// shift rotates them out on sout, MSB first.
`timescale 1ns / 1ps

module selftest #(
  parameter int COUNT_WIDTH = 16,
  parameter int ENTRY_CYCLES = 1024,
  parameter logic [15:0] SEED = 16'hACE1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] n_slots,
  input  logic [15:0] d_slots,
  input  logic [1:0]  latency,
  input  logic        hit,
  input  logic        shift,
  output logic        test_en,
  output logic        inj_level,
  output logic        sout,
  output logic        done
);

  typedef enum logic [2:0] {IDLE, ENTRY, INJECT, TAIL, DARK, DONE} state_t;

  localparam int CHAIN = 5 * COUNT_WIDTH;

  logic [1:0] reset_sync;
  logic       reset_n;

  state_t      state, state_next;
  logic [15:0] left, left_next;  // slots of the phase after this one
  logic        start_q;
  logic [15:0] frame_slots, dark_slots;
  logic [1:0]  lat;
  logic [15:0] lfsr;
  logic        feedback;
  logic        inject_follows;
  logic        occupied;

  logic [3:0]  pending, pending_next;
  logic [4:0]  window;
  logic        oldest, newest, match_oldest, match_newest, expired;

  logic [COUNT_WIDTH-1:0] events, trues, missed, erroneous, dark;
  logic [CHAIN-1:0]       chain;

  // reset: asserted at once, released on the second rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  assign reset_n = reset_sync[1];

  // sequence of slots
  always_comb begin
    state_next = state;
    left_next  = left - 16'd1;
    case (state)
      IDLE, DONE: begin
        left_next = left;
        if (start && !start_q) begin
          state_next = ENTRY;
          left_next  = 16'(ENTRY_CYCLES - 1);
        end
      end
      ENTRY:
        if (left == 0) begin
          if (frame_slots != 0) begin
            state_next = INJECT;
            left_next  = frame_slots - 16'd1;
          end else begin
            state_next = TAIL;
            left_next  = 16'(lat);
          end
        end
      INJECT:
        if (left == 0) begin
          state_next = TAIL;
          left_next  = 16'(lat);
        end
      TAIL:
        if (left == 0) begin
          if (dark_slots != 0) begin
            state_next = DARK;
            left_next  = dark_slots - 16'd1;
          end else begin
            state_next = DONE;
            left_next  = '0;
          end
        end
      DARK:
        if (left == 0) begin
          state_next = DONE;
          left_next  = '0;
        end
      default: begin
        state_next = IDLE;
        left_next  = '0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state       <= IDLE;
      left        <= '0;
      start_q     <= 1'b1;  // a start held high through reset launches no run
      frame_slots <= '0;
      dark_slots  <= '0;
      lat         <= '0;
      test_en     <= 1'b0;
    end else begin
      state   <= state_next;
      left    <= left_next;
      start_q <= start;
      if (state_next == ENTRY && state != ENTRY) begin
        frame_slots <= n_slots;
        dark_slots  <= d_slots;
        lat         <= latency;
      end
      test_en <= state_next != IDLE && state_next != DONE;
    end

  // LFSR: one step at the start of each injection slot, whose occupancy is then bit 0
  assign feedback = lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3];
  assign occupied = state == INJECT && lfsr[0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      lfsr           <= SEED;
      inject_follows <= 1'b0;
    end else begin
      if (state_next == ENTRY && state != ENTRY) lfsr <= SEED;
      else if (inject_follows)                   lfsr <= {lfsr[14:0], feedback};
      inject_follows <= (state_next == ENTRY && left_next == 0 && frame_slots != 0)
                     || (state_next == INJECT && left_next != 0);
    end

  // The level for the next slot is set half a slot ahead, so it is steady around the strobe that
  // the channel ANDs with it 0.2 ns after the rising edge.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) inj_level <= 1'b0;
    else          inj_level <= inject_follows && feedback;

  // hit needs no synchronizer: the channel's DFF launches it on the falling edge of this clock.
  // counting window: bit a is the unmatched event of slot k - a while slot k is read
  assign window       = {pending, occupied};
  assign oldest       = window[{1'b0, lat} + 3'd1];
  assign newest       = window[{1'b0, lat}];
  assign match_oldest = hit && oldest;
  assign match_newest = hit && !oldest && newest;
  assign expired      = oldest && !hit;

  always_comb begin
    pending_next = '0;
    for (int a = 0; a < 4; a++)
      if (a <= int'(lat)) pending_next[a] = window[a] && !(match_newest && a == int'(lat));
  end

  // counts, saturating at all ones, and their rotation
  function automatic logic [COUNT_WIDTH-1:0] bump(logic [COUNT_WIDTH-1:0] count, logic up);
    return (up && count != '1) ? count + 1'b1 : count;
  endfunction

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pending   <= '0;
      events    <= '0;
      trues     <= '0;
      missed    <= '0;
      erroneous <= '0;
      dark      <= '0;
    end else if (state_next == ENTRY && state != ENTRY) begin
      pending   <= '0;
      events    <= '0;
      trues     <= '0;
      missed    <= '0;
      erroneous <= '0;
      dark      <= '0;
    end else begin
      case (state)
        INJECT, TAIL: begin
          pending   <= pending_next;
          events    <= bump(events, occupied);
          trues     <= bump(trues, match_oldest || match_newest);
          missed    <= bump(missed, expired);
          erroneous <= bump(erroneous, hit && !oldest && !newest);
        end
        DARK:
          dark <= bump(dark, hit);
        DONE:
          if (shift) {events, trues, missed, erroneous, dark} <= {chain[CHAIN-2:0], chain[CHAIN-1]};
        default: ;
      endcase
    end

  assign chain = {events, trues, missed, erroneous, dark};
  assign sout  = chain[CHAIN-1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) done <= 1'b0;
    else          done <= state_next == DONE;

endmodule
