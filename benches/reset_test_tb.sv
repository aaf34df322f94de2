// Reset at every clock of an enrollment and of a key read, counting unknown outputs.

`timescale 1ns / 1ps

module reset_test_tb;

  localparam logic [1:0] ENROLL = 2'b00;
  localparam logic [1:0] READ   = 2'b01;
  localparam int LONGEST_CMD    = 1200;
  localparam int PRINTED        = 20;     // unknown outputs listed one a line

  logic         clk = 1'b0;
  logic         rst_n = 1'b1;
  logic [1:0]   cmd = 2'bxx;
  logic         start = 1'b0;
  logic [3:0]   addr = 4'd0;
  logic [15:0]  mask_in = 'x;
  logic         mask_we = 1'b0;
  logic [15:0]  dout = 'x;

  logic [3:0]   a;
  logic         wl_en, wl_all, pwr_en, rail_dis, bias_en, sel_bl, sel_blb;
  logic         bus_dis, wr_bl, wr_blb, pass, pre_n, sae, busy, done, fail, key_valid;
  logic [15:0]  mask, resp;
  logic [127:0] key;

  morkey_seq sequencer (
    .CLK(clk), .RST_N(rst_n), .CMD(cmd), .START(start), .DOUT(dout), .ADDR(addr),
    .MASK_IN(mask_in), .MASK_WE(mask_we), .A(a), .WL_EN(wl_en), .WL_ALL(wl_all),
    .PWR_EN(pwr_en), .RAIL_DIS(rail_dis), .BIAS_EN(bias_en), .SEL_BL(sel_bl),
    .SEL_BLB(sel_blb), .BUS_DIS(bus_dis), .WR_BL(wr_bl), .WR_BLB(wr_blb), .PASS(pass),
    .PRE_N(pre_n), .SAE(sae), .BUSY(busy), .DONE(done), .FAIL(fail), .MASK(mask),
    .RESP(resp), .KEY(key), .KEY_VALID(key_valid)
  );

  always #5 clk = ~clk;

  // Sense amplifier stand-in: a row pattern of the address, held until the next SAE
  always @(posedge sae)
    dout <= {a, ~a, a ^ 4'h5, 4'hC};

  // UNKNOWN OUTPUTS
  int unknown = 0;
  int resets = 0;

  task automatic count_port(input logic known, input string port, input string when);
    if (!known) begin
      unknown++;
      if (unknown <= PRINTED)
        $display("unknown %s %s", port, when);
    end
  endtask

  task automatic count_unknown(input string when);
    count_port(!$isunknown(a), "A", when);
    count_port(!$isunknown(wl_en), "WL_EN", when);
    count_port(!$isunknown(wl_all), "WL_ALL", when);
    count_port(!$isunknown(pwr_en), "PWR_EN", when);
    count_port(!$isunknown(rail_dis), "RAIL_DIS", when);
    count_port(!$isunknown(bias_en), "BIAS_EN", when);
    count_port(!$isunknown(sel_bl), "SEL_BL", when);
    count_port(!$isunknown(sel_blb), "SEL_BLB", when);
    count_port(!$isunknown(bus_dis), "BUS_DIS", when);
    count_port(!$isunknown(wr_bl), "WR_BL", when);
    count_port(!$isunknown(wr_blb), "WR_BLB", when);
    count_port(!$isunknown(pass), "PASS", when);
    count_port(!$isunknown(pre_n), "PRE_N", when);
    count_port(!$isunknown(sae), "SAE", when);
    count_port(!$isunknown(busy), "BUSY", when);
    count_port(!$isunknown(done), "DONE", when);
    count_port(!$isunknown(fail), "FAIL", when);
    count_port(!$isunknown(mask), "MASK", when);
    count_port(!$isunknown(resp), "RESP", when);
    count_port(!$isunknown(key), "KEY", when);
    count_port(!$isunknown(key_valid), "KEY_VALID", when);
  endtask

  // HOST OPERATIONS
  // CMD and MASK_IN are unknown whenever the host does not drive them, so a
  // reset that leaves a register loaded from them shows up.
  task automatic write_mask();
    for (int row = 0; row < 16; row++) begin
      @(negedge clk);
      addr    = 4'(row);
      mask_in = 16'hA5C3;
      mask_we = 1'b1;
    end
    @(negedge clk);
    mask_we = 1'b0;
    mask_in = 'x;
  endtask

  task automatic issue(input logic [1:0] command);
    @(negedge clk);
    cmd   = command;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cmd   = 2'bxx;
  endtask

  // Reset 2 ns after the command's k-th rising edge, counted from the end of START
  task automatic reset_at(input logic [1:0] command, input int clock);
    string when;
    when = $sformatf("after a reset in clock %0d of command %b", clock, command);
    if (command == READ)
      write_mask();
    issue(command);
    repeat (clock) @(posedge clk);
    #2 rst_n = 1'b0;
    resets++;
    #1 count_unknown({"in reset, ", when});
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    count_unknown(when);
  endtask

  task automatic command_clocks(input logic [1:0] command, output int clocks);
    if (command == READ)
      write_mask();
    issue(command);
    clocks = 1;
    while (!done && clocks < LONGEST_CMD) begin
      @(posedge clk);
      clocks++;
    end
    if (!done)
      $fatal(1, "reset test: command %b gave no DONE in %0d clocks", command, LONGEST_CMD);
  endtask

  initial begin
    int clocks;

    // Power-on reset
    #3 rst_n = 1'b0;
    resets++;
    #1 count_unknown("in the power-on reset");
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    count_unknown("after the power-on reset");
    issue(READ);
    repeat (3) @(negedge clk);
    count_unknown("after a key read with no mask");

    for (int pass = 0; pass < 2; pass++) begin
      logic [1:0] command;
      command = pass == 0 ? ENROLL : READ;
      command_clocks(command, clocks);
      $display("command %b runs %0d clocks", command, clocks);
      for (int clock = 0; clock <= clocks + 1; clock++)
        reset_at(command, clock);
    end

    $display("resets applied %0d", resets);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
