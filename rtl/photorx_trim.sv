// photorx trim search

module photorx_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ten,
    input  logic       cmp,
    input  logic [4:0] fuse,
    output logic [4:0] dac,
    output logic [4:0] trim_code,
    output logic       trim_done,
    output logic       trim_fail
);

  typedef enum logic [1:0] {
    IDLE,
    PRESET,
    TRIAL
  } state_t;

  logic       reset_meta, reset_sync_n;
  logic       cmp_meta, cmp_sync;
  logic       armed;
  state_t     state;
  logic       second_pass;
  logic [2:0] bit_index;
  logic [2:0] clock_count;
  logic [4:0] partial;
  logic [4:0] first_result;
  logic [4:0] search_code;

  logic [4:0] trial_bit;
  logic [4:0] kept;
  logic [5:0] sum;
  logic [4:0] mean;

  // Release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // Synchronise the comparator
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  assign trial_bit = 5'd1 << bit_index;
  assign kept      = cmp_sync ? (partial | trial_bit) : partial;
  assign sum       = {1'b0, first_result} + {1'b0, kept};
  assign mean      = sum[5:1] + {4'd0, sum[0]};

  // Search sequence
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      armed        <= 1'b1;
      state        <= IDLE;
      second_pass  <= 1'b0;
      bit_index    <= 3'd0;
      clock_count  <= 3'd0;
      partial      <= 5'd0;
      first_result <= 5'd0;
      search_code  <= 5'd0;
      trim_code    <= 5'd0;
      trim_done    <= 1'b0;
      trim_fail    <= 1'b0;
    end else begin
      clock_count <= clock_count + 3'd1;

      case (state)
        IDLE: begin
          // A start level held high launches one search only.
          if (!start) armed <= 1'b1;

          if (start && ten && armed) begin
            armed       <= 1'b0;
            state       <= PRESET;
            second_pass <= 1'b0;
            bit_index   <= 3'd4;
            clock_count <= 3'd0;
            partial     <= 5'd0;
            search_code <= 5'd0;
            trim_code   <= 5'd0;
            trim_done   <= 1'b0;
            trim_fail   <= 1'b0;
          end
        end

        PRESET: begin
          if (clock_count == 3'd7) begin
            state       <= TRIAL;
            search_code <= partial | trial_bit;
          end
        end

        TRIAL: begin
          if (clock_count == 3'd7) begin
            if (bit_index != 3'd0) begin
              // Next bit of this pass
              state       <= PRESET;
              bit_index   <= bit_index - 3'd1;
              partial     <= kept;
              search_code <= second_pass ? 5'd31 : 5'd0;
            end else if (!second_pass) begin
              // Second pass from the top
              state        <= PRESET;
              second_pass  <= 1'b1;
              bit_index    <= 3'd4;
              partial      <= 5'd0;
              first_result <= kept;
              search_code  <= 5'd31;
            end else begin
              // Rounded mean of both passes
              state       <= IDLE;
              search_code <= mean;
              trim_code   <= mean;
              trim_done   <= 1'b1;
              trim_fail   <= first_result == 5'd0 || first_result == 5'd31 ||
                             kept == 5'd0 || kept == 5'd31 || first_result < kept;
            end
          end
        end

        default: state <= IDLE;
      endcase

      // Leaving trim mode abandons a search.
      if (!ten && state != IDLE) begin
        state       <= IDLE;
        search_code <= 5'd0;
      end
    end
  end

  assign dac = ten ? search_code : fuse;

endmodule
