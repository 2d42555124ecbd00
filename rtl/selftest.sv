// Production self-test sequencer of the huedisc channel. A rising edge on start raises test_en, waits
// ENTRY_CYCLES for the DAC to settle, runs an injection frame of n_slots slots whose occupied slots the
// LFSR picks (inj_level, set on the falling edge), the latency + 1 slots after it and a dark frame of
// d_slots slots, then drops test_en and raises done. The rising edge that ends slot k takes hit as the
// channel's read of slot k, and the next edge counts it by the window rule, saturating. While done is
// high, shift rotates the counts out on sout, MSB first.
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
  logic        last, last_next;  // left == 0
  logic        start_q, start_run;
  logic [15:0] frame_slots, dark_slots;
  logic        frame_empty, frame_empty_next, frame_single, dark_empty, dark_single;
  logic [1:0]  lat;
  logic [3:0]  lat_hot, lat_mask;  // bit latency, and bits 0 to latency
  logic [15:0] lfsr, lfsr_next;
  logic        inject_follows;
  logic        occupied;
  logic        level;

  logic        hit_q, occupied_q, counting_q, dark_q;
  logic [3:0]  pending, pending_next;
  logic [4:0]  window;
  logic        oldest, newest, match_oldest, match_newest, expired;

  logic [COUNT_WIDTH-1:0] events, trues, missed, erroneous, dark;
  logic [CHAIN-1:0]       chain, counted, chain_next;

  // reset: asserted at once, released on the second rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  assign reset_n = reset_sync[1];

  assign start_run = (state == IDLE || state == DONE) && start && !start_q;

  // sequence of slots
  // A phase ends on the registered flag last rather than on a zero test of left, and the lengths carry
  // registered empty and single flags. This keeps every 16-bit compare off the path into state_next.
  always_comb begin
    state_next = state;
    left_next  = left - 16'd1;
    last_next  = left == 16'd1;
    case (state)
      IDLE, DONE: begin
        left_next = left;
        last_next = last;
        if (start_run) begin
          state_next = ENTRY;
          left_next  = 16'(ENTRY_CYCLES - 1);
          last_next  = ENTRY_CYCLES == 1;
        end
      end
      ENTRY:
        if (last) begin
          if (!frame_empty) begin
            state_next = INJECT;
            left_next  = frame_slots - 16'd1;
            last_next  = frame_single;
          end else begin
            state_next = TAIL;
            left_next  = 16'(lat);
            last_next  = lat == 0;
          end
        end
      INJECT:
        if (last) begin
          state_next = TAIL;
          left_next  = 16'(lat);
          last_next  = lat == 0;
        end
      TAIL:
        if (last) begin
          if (!dark_empty) begin
            state_next = DARK;
            left_next  = dark_slots - 16'd1;
            last_next  = dark_single;
          end else begin
            state_next = DONE;
            left_next  = '0;
            last_next  = 1'b1;
          end
        end
      DARK:
        if (last) begin
          state_next = DONE;
          left_next  = '0;
          last_next  = 1'b1;
        end
      default: begin
        state_next = IDLE;
        left_next  = '0;
        last_next  = 1'b1;
      end
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      left         <= '0;
      last         <= 1'b1;
      start_q      <= 1'b1;  // a start held high through reset launches no run
      frame_slots  <= '0;
      dark_slots   <= '0;
      frame_empty  <= 1'b1;
      frame_single <= 1'b0;
      dark_empty   <= 1'b1;
      dark_single  <= 1'b0;
      lat          <= '0;
      lat_hot      <= 4'b0001;
      lat_mask     <= 4'b0001;
      test_en      <= 1'b0;
      done         <= 1'b0;
    end else begin
      state   <= state_next;
      left    <= left_next;
      last    <= last_next;
      start_q <= start;
      if (start_run) begin
        frame_slots  <= n_slots;
        dark_slots   <= d_slots;
        frame_empty  <= frame_empty_next;
        frame_single <= n_slots == 1;
        dark_empty   <= d_slots == 0;
        dark_single  <= d_slots == 1;
        lat          <= latency;
        lat_hot      <= 4'b0001 << latency;
        lat_mask     <= (4'b0010 << latency) - 4'd1;
      end
      test_en <= state_next != IDLE && state_next != DONE;
      done    <= state_next == DONE;
    end

  // LFSR: one step at the start of each injection slot, whose occupancy is then bit 0
  function automatic logic follows(state_t phase, logic at_end, logic empty);
    return (phase == ENTRY && at_end && !empty) || (phase == INJECT && !at_end);
  endfunction

  function automatic logic feedback(logic [15:0] register);
    return register[15] ^ register[14] ^ register[12] ^ register[3];
  endfunction

  assign inject_follows   = follows(state, last, frame_empty);
  assign occupied         = state == INJECT && lfsr[0];
  assign frame_empty_next = start_run ? n_slots == 0 : frame_empty;

  assign lfsr_next = start_run ? SEED : inject_follows ? {lfsr[14:0], feedback(lfsr)} : lfsr;

  // The level for the next slot is set half a slot ahead, so it is steady around the strobe that
  // the channel ANDs with it 0.2 ns after the rising edge. We form it on the rising edge before, so
  // the falling-edge flop takes it straight from a register and not through the LFSR's taps.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      lfsr  <= SEED;
      level <= 1'b0;
    end else begin
      lfsr  <= lfsr_next;
      level <= follows(state_next, last_next, frame_empty_next) && feedback(lfsr_next);
    end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) inj_level <= 1'b0;
    else          inj_level <= level;

  // hit needs no synchronizer: the channel's DFF launches it on the falling edge of this clock.
  // It reaches us late in the slot at the slow corner, so we store the read with its slot's phase
  // and occupancy and count it on the next rising edge. The last read of a run is then counted on
  // the first edge after done, and a shift on that edge rotates the updated counts.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      hit_q      <= 1'b0;
      occupied_q <= 1'b0;
      counting_q <= 1'b0;
      dark_q     <= 1'b0;
    end else begin
      hit_q      <= hit;
      occupied_q <= occupied;
      counting_q <= state == INJECT || state == TAIL;
      dark_q     <= state == DARK;
    end

  // counting window: bit a is the unmatched event of slot k - a while slot k is counted
  assign window       = {pending, occupied_q};
  assign oldest       = |(window[4:1] & lat_hot);
  assign newest       = |(window[3:0] & lat_hot);
  assign match_oldest = hit_q && oldest;
  assign match_newest = hit_q && !oldest && newest;
  assign expired      = oldest && !hit_q;

  assign pending_next = lat_mask & window[3:0] & ~({4{match_newest}} & lat_hot);

  // counts, saturating at all ones, and their rotation
  function automatic logic [COUNT_WIDTH-1:0] bump(logic [COUNT_WIDTH-1:0] count, logic up);
    return (up && count != '1) ? count + 1'b1 : count;
  endfunction

  assign counted = {bump(events, counting_q && occupied_q),
                    bump(trues, counting_q && (match_oldest || match_newest)),
                    bump(missed, counting_q && expired),
                    bump(erroneous, counting_q && hit_q && !oldest && !newest),
                    bump(dark, dark_q && hit_q)};
  assign chain_next = (state == DONE && shift) ? {counted[CHAIN-2:0], counted[CHAIN-1]} : counted;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pending <= '0;
      {events, trues, missed, erroneous, dark} <= '0;
    end else if (start_run) begin
      pending <= '0;
      {events, trues, missed, erroneous, dark} <= '0;
    end else begin
      if (counting_q) pending <= pending_next;
      {events, trues, missed, erroneous, dark} <= chain_next;
    end

  assign chain = {events, trues, missed, erroneous, dark};
  assign sout  = chain[CHAIN-1];

endmodule
