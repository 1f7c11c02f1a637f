// Trim search and start-up sequencer of the irotrip supply monitor.

`timescale 1ns / 1ns

module irotrip_ctrl (
    input  logic       clk,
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
    SEARCH,
    VERIFY_LOW,
    VERIFY_HIGH,
    CHECK,
    DONE
  } state_t;

  state_t     state;
  logic [1:0] power_sync;
  logic [1:0] enable_sync;
  logic       power_rst_n;
  logic       search_clear_n;
  logic       search_rst_n;
  logic       good_sample;  // good one edge ago
  logic       good_previous;  // good two edges ago
  logic [1:0] count;
  logic [2:0] bit_index;
  logic [4:0] kept;
  logic [4:0] decided;

  // RESET SYNCHRONISERS
  always_ff @(posedge clk or negedge bias_ok)
    if (!bias_ok) power_sync <= 2'b00;
    else power_sync <= {power_sync[0], 1'b1};

  assign power_rst_n = power_sync[1];

  // EN low clears the search only until the trim is held. cal_done sits on
  // the reset that it gates, so a high cal_done keeps the search reset off
  // until bias_ok drops. Synthesis and STA report this as a loop through the
  // reset pins. It is intended and stable, and it keeps cal_done and the code
  // on one reset net when EN falls at the edge that sets cal_done.
  assign search_clear_n = power_rst_n & (en | cal_done);

  always_ff @(posedge clk or negedge search_clear_n)
    if (!search_clear_n) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};

  assign search_rst_n = enable_sync[1];

  // COMPARATOR SAMPLES
  always_ff @(posedge clk or negedge search_rst_n)
    if (!search_rst_n) {good_previous, good_sample} <= 2'b00;
    else {good_previous, good_sample} <= {good_sample, good};

  // SEARCH SEQUENCER
  assign decided = good_sample ? trim : trim & ~(5'b00001 << bit_index);

  always_ff @(posedge clk or negedge search_rst_n)
    if (!search_rst_n) begin
      state      <= IDLE;
      count      <= 2'd0;
      bit_index  <= 3'd0;
      kept       <= 5'd0;
      trim       <= 5'd0;
      cal_mode   <= 1'b0;
      hyst_en    <= 1'b0;
      hyst_force <= 1'b0;
      cal_done   <= 1'b0;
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
          state     <= SEARCH;
          cal_mode  <= 1'b1;
          bit_index <= 3'd4;
          trim      <= 5'b10000;
        end

        SEARCH:
        if (count == 2'd3) begin
          if (bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
            trim      <= decided | (5'b00001 << (bit_index - 3'd1));
          end else if (decided == 5'd0 || decided == 5'd31) begin
            state    <= SETTLE;
            cal_mode <= 1'b0;
            trim     <= 5'd0;
          end else begin
            state <= VERIFY_LOW;
            kept  <= decided;
            trim  <= decided - 5'd1;
          end
        end

        VERIFY_LOW:
        if (count == 2'd3) begin
          if (good_sample) begin
            state <= VERIFY_HIGH;
            trim  <= (kept == 5'd30) ? 5'd31 : kept + 5'd2;
          end else begin
            state    <= SETTLE;
            cal_mode <= 1'b0;
            trim     <= 5'd0;
          end
        end

        VERIFY_HIGH:
        if (count == 2'd3) begin
          if (!good_sample) begin
            state      <= CHECK;
            cal_mode   <= 1'b0;
            hyst_en    <= 1'b1;
            hyst_force <= 1'b1;
            trim       <= kept;
          end else begin
            state    <= SETTLE;
            cal_mode <= 1'b0;
            trim     <= 5'd0;
          end
        end

        // cal_done is the capture flop of this decision, and the state follows
        // it one edge later, so a sample that resolves late can never leave
        // the two disagreeing.
        CHECK: begin
          if (count == 2'd2) begin
            cal_done   <= good;
            hyst_force <= 1'b0;
          end
          if (count == 2'd3) begin
            if (cal_done) begin
              state <= DONE;
            end else begin
              state   <= SETTLE;
              hyst_en <= 1'b0;
              trim    <= 5'd0;
            end
          end
        end

        DONE: count <= count;

        default: state <= IDLE;
      endcase
    end

endmodule
