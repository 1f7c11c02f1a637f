// Trim search and start-up sequencer of the irotrip supply monitor.

`timescale 1ns / 1ns

module irotrip_ctrl (
    input  logic       clk,
    input  logic       por_n,
    input  logic       bias_ok,
    input  logic       en,
    input  logic       good,
    output logic [4:0] trim,
    output logic       cal_mode,
    output logic       hyst_en,
    output logic       hyst_force,
    output logic       cal_done
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    PRESET,
    SEARCH,
    VERIFY_LOW,
    VERIFY_HIGH,
    CHECK
  } state_t;

  state_t     state;
  logic       search_clear_n;
  logic [1:0] enable_sync;
  logic [1:0] bias_sync;
  logic       run;
  logic       good_sample;  // good one edge ago
  logic       good_previous;  // good two edges ago
  logic [1:0] count;
  logic [2:0] bit_index;
  logic [4:0] trial;  // code under test
  logic [4:0] kept;  // code that the search settled on
  logic [4:0] kept_check;  // complement of kept
  logic       done_flag;  // the final check passed
  logic       done_check;  // complement of done_flag
  logic       held_valid;
  logic [4:0] decided;
  logic       search_hyst_en;
  logic       search_cal_mode;
  logic       search_hyst_force;

  // RESETS
  // Both asynchronous clears come straight from input pins. por_n clears
  // everything, EN clears the search alone. The held code and flag are
  // outside the search, so EN low after CAL_DONE leaves them alone.
  assign search_clear_n = por_n & en;

  always_ff @(posedge clk or negedge search_clear_n)
    if (!search_clear_n) begin
      enable_sync <= 2'b00;
      bias_sync   <= 2'b00;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};
      bias_sync   <= {bias_sync[0], bias_ok};
    end

  // bias_ok acts through its synchroniser, so it holds and restarts the search
  // only while the clock runs, which the port rules require until CAL_DONE.
  assign run = enable_sync[1] & bias_sync[1] & ~cal_done;

  // HELD STATE CHECK
  // The kit flops can lose their state when the supply returns from a dip that
  // leaves por_n high. The held code and flag are stored twice, the second copy
  // inverted, and CAL_DONE is only reported while each pair holds opposite
  // values. An upset then reads as an uncalibrated part with RST_N low, never as
  // a wrong code.
  assign held_valid = (kept_check == ~kept) && (done_check == ~done_flag);
  assign cal_done   = done_flag & held_valid;

  // OUTPUTS
  // trial is already the kept code when CAL_DONE rises, so the select does not
  // move the reference. Once CAL_DONE is high, nothing the search holds reaches
  // the reference, the mux or the hysteresis.
  assign trim       = cal_done ? kept : trial;
  assign cal_mode   = search_cal_mode & ~cal_done;
  assign hyst_force = search_hyst_force & ~cal_done;
  assign hyst_en    = search_hyst_en | cal_done;

  // COMPARATOR SAMPLES
  always_ff @(posedge clk or negedge search_clear_n)
    if (!search_clear_n) {good_previous, good_sample} <= 2'b00;
    else if (!run) {good_previous, good_sample} <= 2'b00;
    else {good_previous, good_sample} <= {good_sample, good};

  // SEARCH SEQUENCER
  assign decided = good_sample ? trial : trial & ~(5'b00001 << bit_index);

  always_ff @(posedge clk or negedge search_clear_n)
    if (!search_clear_n) begin
      state             <= IDLE;
      count             <= 2'd0;
      bit_index         <= 3'd0;
      trial             <= 5'd0;
      search_cal_mode   <= 1'b0;
      search_hyst_en    <= 1'b0;
      search_hyst_force <= 1'b0;
    end else if (!run) begin
      state             <= IDLE;
      count             <= 2'd0;
      bit_index         <= 3'd0;
      trial             <= 5'd0;
      search_cal_mode   <= 1'b0;
      search_hyst_en    <= 1'b0;
      search_hyst_force <= 1'b0;
    end else begin
      count <= count + 2'd1;

      case (state)
        // The idle cycle after release already holds code 0 on the divider,
        // so it counts as the first cycle of the settle window.
        IDLE: begin
          state <= SETTLE;
          count <= 2'd1;
        end

        SETTLE:
        if (count == 2'd3 && good_sample && good_previous) begin
          state           <= PRESET;
          search_cal_mode <= 1'b1;
          bit_index       <= 3'd4;
          trial           <= 5'b10000;
        end

        // The reference moves by half its range to mid scale here, the
        // largest step of the search, so it gets two cycles more than a bit.
        // Entered with count at 1, it adds one cycle.
        PRESET:
        if (count == 2'd1) begin
          state <= SEARCH;
          count <= 2'd0;
        end

        SEARCH:
        if (count == 2'd3) begin
          if (bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
            trial     <= decided | (5'b00001 << (bit_index - 3'd1));
            // The step to bit 3 is a quarter of the range, the second largest, so it waits one
            // cycle more in PRESET.
            if (bit_index == 3'd4) begin
              state <= PRESET;
              count <= 2'd1;
            end
          end else if (decided == 5'd0 || decided == 5'd31) begin
            state           <= SETTLE;
            search_cal_mode <= 1'b0;
            trial           <= 5'd0;
          end else begin
            state <= VERIFY_LOW;
            trial <= decided - 5'd1;
          end
        end

        VERIFY_LOW:
        if (count == 2'd3) begin
          if (good_sample) begin
            state <= VERIFY_HIGH;
            trial <= (kept == 5'd30) ? 5'd31 : kept + 5'd2;
          end else begin
            state           <= SETTLE;
            search_cal_mode <= 1'b0;
            trial           <= 5'd0;
          end
        end

        VERIFY_HIGH:
        if (count == 2'd3) begin
          if (!good_sample) begin
            state             <= CHECK;
            search_cal_mode   <= 1'b0;
            search_hyst_en    <= 1'b1;
            search_hyst_force <= 1'b1;
            trial             <= kept;
          end else begin
            state           <= SETTLE;
            search_cal_mode <= 1'b0;
            trial           <= 5'd0;
          end
        end

        // The held side takes the decision at count 2. A pass clears run, so
        // the search goes idle at the next edge. A failure starts again here.
        CHECK: begin
          if (count == 2'd2) search_hyst_force <= 1'b0;
          if (count == 2'd3) begin
            state          <= SETTLE;
            search_hyst_en <= 1'b0;
            trial          <= 5'd0;
          end
        end

        default: state <= IDLE;
      endcase
    end

  // HELD CODE AND FLAG
  // Cleared by por_n alone, to a state that fails the check. done_flag is the
  // capture flop of the final check, so a sample that resolves late cannot leave
  // the flag and the code apart.
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      kept       <= 5'd0;
      kept_check <= 5'd0;
      done_flag  <= 1'b0;
      done_check <= 1'b0;
    end else if (run) begin
      if (state == SEARCH && count == 2'd3 && bit_index == 3'd0 && decided != 5'd0 && decided != 5'd31) begin
        kept       <= decided;
        kept_check <= ~decided;
      end
      if (state == CHECK && count == 2'd2) begin
        done_flag  <= good;
        done_check <= ~good;
      end
    end

endmodule
