// ------------------------------------------------------------------------------
// calib_flag_tb.sv  calibration logic around a comparator model
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module calib_flag_tb;

  localparam real LSB_MV    = 2.09;
  localparam real WINDOW_MV = 30.0;
  localparam real CHARGE_MV = 60.0;
  localparam int  OFFSETS   = 401;
  localparam int  LIMIT     = 300;

  logic       clk = 1'b0;
  logic       enable = 1'b0;
  logic       bias_ok = 1'b1;
  logic       comp;
  logic [4:0] trim;
  logic       cal, cal_done, flag;

  real offset_mv = 0.0;
  real charge_mv = 0.0;
  real margin_mv;
  real restart_offsets[2] = '{0.0, 20.0};
  bit  in_window = 1'b0;

  int calibrations = 0, stray = 0, wrong_code = 0, missed = 0;
  int cycles, shortest = 1 << 30, longest = 0, window_flags;

  lunex_calib dut (.*);

  always #50 clk = ~clk;

  // comparator model, 8 ns delay
  // The reference is vbl while cal is high and vth, 30 mV above, once it falls.
  always @* margin_mv = offset_mv + charge_mv + (16 - int'(trim)) * LSB_MV - (cal ? 0.0 : WINDOW_MV);
  assign #8 comp = margin_mv > 0.0;

  // flag edges
  always @(posedge flag)
    if (in_window) window_flags++;
    else           stray++;

  function automatic int expected_code(real offset);
    int code;
    code = $ceil(16.0 + offset / LSB_MV) - 1;
    return code < 0 ? 0 : code > 31 ? 31 : code;
  endfunction

  task automatic settle_and_charge(real offset);
    cycles = 0;
    while (!cal_done) begin
      @(posedge clk);
      cycles++;
      if (cycles > LIMIT) break;
    end
    calibrations++;
    if (cycles < shortest) shortest = cycles;
    if (cycles > longest)  longest  = cycles;
    if (trim != expected_code(offset)) wrong_code++;

    // one charge 1 us after cal_done
    #1000;
    window_flags = 0;
    in_window = 1'b1;
    charge_mv = CHARGE_MV;
    #100 charge_mv = 0.0;
    #900 in_window = 1'b0;
    if (window_flags != 1) missed++;
  endtask

  initial begin
    // enable raised for every offset
    for (int n = 0; n < OFFSETS; n++) begin
      offset_mv = -42.0 + 84.0 * n / (OFFSETS - 1);
      enable = 1'b0;
      repeat (3) @(negedge clk);
      enable = 1'b1;
      settle_and_charge(offset_mv);
    end

    // restarts from bias_ok with enable held high
    foreach (restart_offsets[n]) begin
      offset_mv = restart_offsets[n];
      bias_ok = 1'b0;
      repeat (3) @(negedge clk);
      bias_ok = 1'b1;
      settle_and_charge(offset_mv);
    end

    $display("calibrations = %0d", calibrations);
    $display("stray_flags = %0d", stray);
    $display("missed_charges = %0d", missed);
    $display("wrong_codes = %0d", wrong_code);
    $display("cycles_min = %0d", shortest);
    $display("cycles_max = %0d", longest);
    $finish;
  end

endmodule
