// ------------------------------------------------------------------------------
// lunex_calib.sv  start-up settling and discriminator trim search
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module lunex_calib (
  input  logic       clk,
  input  logic       enable,
  input  logic       bias_ok,
  input  logic       comp,
  output logic [4:0] trim,
  output logic       cal,
  output logic       cal_done,
  output logic       flag
);

  localparam int SETTLE_CYCLES = 100;
  localparam int BIT_CYCLES    = 8;
  localparam int DONE_CYCLES   = 2;

  typedef enum logic [1:0] {SETTLE, SEARCH, FINISH, READY} state_t;

  // reset synchroniser
  logic reset_async_n;
  logic [1:0] reset_sync;
  logic reset_n;

  assign reset_async_n = enable & bias_ok;

  always_ff @(posedge clk or negedge reset_async_n)
    if (!reset_async_n) reset_sync <= 2'b00;
    else                reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // comparator synchroniser
  logic [1:0] comp_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) comp_sync <= 2'b00;
    else          comp_sync <= {comp_sync[0], comp};

  // settle counter and search
  state_t     state;
  logic [6:0] count;
  logic [2:0] bit_index;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= SETTLE;
      count     <= '0;
      bit_index <= 3'd4;
      trim      <= 5'b10000;
    end else begin
      case (state)
        SETTLE:
          if (count == SETTLE_CYCLES - 1) begin
            state <= SEARCH;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end

        // The bit under test is already set; its decision is taken on the
        // last cycle, and the next bit is set in the same cycle.
        SEARCH:
          if (count == BIT_CYCLES - 1) begin
            count <= '0;
            if (!comp_sync[1]) trim[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= FINISH;
            end else begin
              trim[bit_index - 1'b1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
            end
          end else begin
            count <= count + 1'b1;
          end

        FINISH:
          if (count == DONE_CYCLES - 1) state <= READY;
          else                          count <= count + 1'b1;

        default: ;
      endcase
    end

  // cal falls as the last decision is taken and cal_done rises DONE_CYCLES
  // later. comp stays high at the end of most searches and falls only after
  // the reference has moved to vth, so the flag gate must not open before.
  assign cal      = reset_n && (state == SETTLE || state == SEARCH);
  assign cal_done = reset_n && (state == READY);

  // The flag passes comp through a gate without a synchroniser, because the
  // pixel counter downstream counts its edges in its own clock domain.
  assign flag = comp & cal_done;

endmodule
