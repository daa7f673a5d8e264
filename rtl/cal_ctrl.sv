// Power-up offset trim search of the first integrator.
module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       d,
  output logic       cal,
  output logic [5:0] trim
);

  // SEQUENCE
  localparam logic [12:0] WAIT_LAST  = 13'd63;    // first 64 clocks with CAL high
  localparam logic [12:0] COUNT_FROM = 13'd64;    // settling clocks after a code change
  localparam logic [12:0] STEP_LAST  = 13'd4159;  // 64 settling plus 4096 counted clocks
  localparam logic [12:0] MIDDLE     = 13'd2048;

  typedef enum logic [1:0] {WAIT, SEARCH, NEIGHBOUR, HOLD} state_t;

  state_t      state;
  logic [12:0] timer;
  logic [12:0] ones;
  logic [2:0]  bit_index;       // bit under trial, 5 down to 0
  logic [5:0]  measured_code;   // code of the last search step
  logic [12:0] measured_error;  // its distance from the middle count

  // COUNT OF THE CURRENT STEP
  // The bit of the last counted clock is added here, so the decision needs no extra clock.
  logic [12:0] total;
  logic [12:0] error;
  logic        too_high;
  logic [5:0]  kept;
  logic [5:0]  below;

  assign total    = ones + {12'd0, d};
  assign too_high = total > MIDDLE;
  assign error    = too_high ? total - MIDDLE : MIDDLE - total;
  assign kept     = too_high ? trim & ~(6'd1 << bit_index) : trim;
  assign below    = kept | (6'd1 << (bit_index - 3'd1));

  // CONTROL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= WAIT;
      cal            <= 1'b0;
      trim           <= 6'd32;
      timer          <= 13'd0;
      ones           <= 13'd0;
      bit_index      <= 3'd5;
      measured_code  <= 6'd0;
      measured_error <= 13'd0;
    end else begin
      case (state)
        WAIT: begin
          cal <= 1'b1;
          if (timer == WAIT_LAST) begin
            timer <= 13'd0;
            state <= SEARCH;
          end else begin
            timer <= timer + 13'd1;
          end
        end

        SEARCH, NEIGHBOUR: begin
          if (timer != STEP_LAST) begin
            timer <= timer + 13'd1;
            if (timer >= COUNT_FROM)
              ones <= total;
          end else begin
            timer <= 13'd0;
            ones  <= 13'd0;
            if (state == NEIGHBOUR) begin
              cal   <= 1'b0;
              if (error >= measured_error)
                trim <= measured_code;
              state <= HOLD;
            end else if (bit_index != 3'd0) begin
              trim      <= below;
              bit_index <= bit_index - 3'd1;
            end else begin
              // The zero crossing lies between the kept code and the one above it, and one of
              // the two was just measured, so the neighbour step measures the other.
              measured_code  <= trim;
              measured_error <= error;
              if (too_high)
                trim <= kept;
              else if (trim != 6'd63)
                trim <= trim + 6'd1;
              else
                trim <= 6'd62;
              state <= NEIGHBOUR;
            end
          end
        end

        default: begin
          cal <= 1'b0;
        end
      endcase
    end
  end

endmodule
