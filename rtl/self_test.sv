// ==============================================================================
// self_test.sv  CLK_OUT window counter with serial read-out
// ==============================================================================

module self_test (
  input  logic CLK_OUT,
  input  logic REF_CLK,
  input  logic ST_RST_N,
  input  logic ST_START,
  input  logic ST_SCLK,
  output logic ST_SDO,
  output logic ST_DONE
);

  localparam int WINDOW = 32;   // REF_CLK cycles counted
  localparam int DRAIN  = 3;    // REF_CLK cycles for the count to come to rest
  localparam int WIDTH  = 12;   // count bits

  typedef enum logic [2:0] {IDLE, CLEAR, ARM, COUNT, WAIT} state_t;

  // ----------------------------------------------------------------------------
  // REF_CLK domain
  // ----------------------------------------------------------------------------

  // reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge REF_CLK or negedge ST_RST_N)
    if (!ST_RST_N) reset_sync <= '0;
    else           reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // start and serial clock synchronizers, third flop for the edge
  logic [2:0] start_sync, sclk_sync;
  logic       start_rise, sclk_rise;

  always_ff @(posedge REF_CLK or negedge reset_n)
    if (!reset_n) begin
      start_sync <= '0;
      sclk_sync  <= '0;
    end else begin
      start_sync <= {start_sync[1:0], ST_START};
      sclk_sync  <= {sclk_sync[1:0], ST_SCLK};
    end

  assign start_rise = start_sync[1] & ~start_sync[2];
  assign sclk_rise  = sclk_sync[1] & ~sclk_sync[2];

  // window sequence
  state_t           state;
  logic [4:0]       cycles;
  logic             window;
  logic             count_clear_n;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] shift;

  always_ff @(posedge REF_CLK or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      cycles        <= '0;
      window        <= 1'b0;
      count_clear_n <= 1'b0;
      shift         <= '0;
      ST_DONE       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start_rise) begin
            ST_DONE       <= 1'b0;
            count_clear_n <= 1'b0;
            state         <= CLEAR;
          end else if (sclk_rise && ST_DONE) begin
            shift <= {shift[WIDTH-2:0], 1'b0};
          end
        end

        // The counters are cleared asynchronously while their enable is low,
        // and released one cycle before the window opens.
        CLEAR: begin
          count_clear_n <= 1'b1;
          state         <= ARM;
        end

        ARM: begin
          window <= 1'b1;
          cycles <= '0;
          state  <= COUNT;
        end

        COUNT: begin
          cycles <= cycles + 1'b1;
          if (cycles == WINDOW - 1) begin
            window <= 1'b0;
            cycles <= '0;
            state  <= WAIT;
          end
        end

        // The CLK_OUT stage stops two of its own edges after the window
        // closes, so the count is static when it is loaded.
        WAIT: begin
          cycles <= cycles + 1'b1;
          if (cycles == DRAIN - 1) begin
            shift   <= count;
            ST_DONE <= 1'b1;
            state   <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end

  assign ST_SDO = shift[WIDTH-1];

  // ----------------------------------------------------------------------------
  // CLK_OUT domain
  // ----------------------------------------------------------------------------

  // window enable synchronizer
  logic enable_meta, enable;

  always_ff @(posedge CLK_OUT or negedge reset_n)
    if (!reset_n) {enable, enable_meta} <= '0;
    else          {enable, enable_meta} <= {enable_meta, window};

  // The 2-bit stage runs on CLK_OUT gated by enable and counts in Johnson
  // code (00, 01, 11, 10), so its loop holds one inverter and no enable
  // logic. At 750 MHz and the slow corner, a reset flop followed by an
  // exclusive-or or a multiplexer misses setup.
  logic stage_clock;

  sky130_fd_sc_hd__dlclkp_1 stage_gate (.CLK(CLK_OUT), .GATE(enable), .GCLK(stage_clock));

  logic [1:0] fine;

  always_ff @(posedge stage_clock or negedge count_clear_n)
    if (!count_clear_n) fine <= '0;
    else                fine <= {fine[0], ~fine[1]};

  // The upper count runs on the falling edge of fine[1], taken through a kit
  // clock inverter so that the generated clock has a cell of its own. fine[1]
  // is the binary count's upper bit, and falls as the stage wraps from 3 to 0.
  logic divided;

  sky130_fd_sc_hd__clkinv_1 divider_inverter (.A(fine[1]), .Y(divided));

  logic [WIDTH-3:0] coarse;

  always_ff @(posedge divided or negedge count_clear_n)
    if (!count_clear_n) coarse <= '0;
    else                coarse <= coarse + 1'b1;

  // binary count
  assign count = {coarse, fine[1], fine[1] ^ fine[0]};

endmodule
