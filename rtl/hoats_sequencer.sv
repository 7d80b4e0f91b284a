// Select sequencer of the HOATS multi-site version, in the 1.8 V domain.
module hoats_sequencer #(
    parameter int BBM_CYCLES = 10,       // 1 us break before make
    parameter int STARTUP_CYCLES = 300,  // 30 us of enable and alive, longer than the 20 us wake-up
    parameter int SETTLE_CYCLES = 106,   // 10.6 us, 1.2 times the worst mux settling of 8.8 us
    parameter int RECOVER_CYCLES = 96    // 9.6 us, 1.2 times the worst return after a partial dip of 7.9 us
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       alive,
    input  logic [2:0] sel,
    output logic       sensor_en,
    output logic [4:0] switch_on,
    output logic       ready
);

  localparam logic [4:0] HUB = 5'b10000;
  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + STARTUP_CYCLES + RECOVER_CYCLES + BBM_CYCLES + 1);

  typedef enum logic [1:0] {
    OFF,
    BREAK,
    CLOSED
  } state_t;

  // ALIVE SYNCHRONISER
  // alive's fall clears both flops at once, so a dip shorter than a clock period still stops
  // ready. Only the rise passes through the two stages.
  logic alive_meta, alive_sync, alive_clear_n;

  assign alive_clear_n = rst_n & alive;

  always_ff @(posedge clk or negedge alive_clear_n) begin
    if (!alive_clear_n) begin
      alive_meta <= 1'b0;
      alive_sync <= 1'b0;
    end else begin
      alive_meta <= alive;
      alive_sync <= alive_meta;
    end
  end

  // SEQUENCE
  state_t state;
  logic [2:0] selected;
  logic [COUNT_BITS-1:0] gap, startup, recover, settle;
  logic gap_done, startup_done, recover_done, settle_done, running;

  assign running = enable && alive_sync;
  assign gap_done = int'(gap) >= BBM_CYCLES - 1;  // in int, so that a count of 0 cannot wrap
  assign startup_done = startup >= COUNT_BITS'(STARTUP_CYCLES);
  assign recover_done = recover >= COUNT_BITS'(RECOVER_CYCLES);
  assign settle_done = settle >= COUNT_BITS'(SETTLE_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      selected <= 3'd4;
      gap <= '0;
      startup <= '0;
      recover <= '0;
      settle <= '0;
      sensor_en <= 1'b0;
      switch_on <= '0;  // the hub's own closes after the gap, as after enable falls
      ready <= 1'b0;
    end else begin
      sensor_en <= enable;

      // start-up count runs only while enable and alive are both high
      if (!running) startup <= '0;
      else if (!startup_done) startup <= startup + 1'b1;

      // recovery count restarts whenever alive falls, enable or not
      if (!alive_sync) recover <= '0;
      else if (!recover_done) recover <= recover + 1'b1;

      if (!enable) begin
        // off: every switch open for the gap, then the hub's own closed
        ready <= 1'b0;
        selected <= 3'd4;
        settle <= '0;
        if (state != OFF) begin
          state <= OFF;
          switch_on <= '0;
          gap <= '0;
        end else if (switch_on != HUB) begin
          if (gap_done) switch_on <= HUB;
          else gap <= gap + 1'b1;
        end
      end else if (state == OFF || sel != selected) begin
        // new enable or new select: break every switch first
        state <= BREAK;
        selected <= sel;
        switch_on <= '0;
        gap <= '0;
        settle <= '0;
        ready <= 1'b0;
      end else if (state == BREAK) begin
        ready <= 1'b0;
        if (gap_done) begin
          // A select of 5 to 7 closes the hub's own switch, because the mux node would drift
          // while every switch is open and make the next select a large step.
          state <= CLOSED;
          switch_on <= (selected <= 3'd4) ? 5'b00001 << selected : HUB;
        end else gap <= gap + 1'b1;
      end else begin
        // closed: settle count, restarted while the 3.3 V domain is down
        if (!alive_sync) settle <= '0;
        else if (!settle_done) settle <= settle + 1'b1;
        ready <= running && startup_done && recover_done && settle_done && (selected <= 3'd4);
      end
    end
  end

endmodule
