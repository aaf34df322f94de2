// Prints every change of the power-up controls during one key read.

`timescale 1ns / 1ps

module sequence_edges_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        mask_we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [3:0]  a;
  logic        wl_en, wl_all, pwr_en, rail_dis, bias_en, sel_bl, sel_blb;
  logic        bus_dis, wr_bl, wr_blb, pass, pre_n, sae, busy, done, fail, key_valid;
  logic [15:0] mask, resp;
  logic [127:0] key;

  morkey_seq sequencer (
    .CLK(clk), .RST_N(rst_n), .CMD(2'b01), .START(start), .DOUT(16'h0000), .ADDR(addr),
    .MASK_IN(16'hFFFF), .MASK_WE(mask_we), .A(a), .WL_EN(wl_en), .WL_ALL(wl_all),
    .PWR_EN(pwr_en), .RAIL_DIS(rail_dis), .BIAS_EN(bias_en), .SEL_BL(sel_bl),
    .SEL_BLB(sel_blb), .BUS_DIS(bus_dis), .WR_BL(wr_bl), .WR_BLB(wr_blb), .PASS(pass),
    .PRE_N(pre_n), .SAE(sae), .BUSY(busy), .DONE(done), .FAIL(fail), .MASK(mask),
    .RESP(resp), .KEY(key), .KEY_VALID(key_valid)
  );

  always #5 clk = ~clk;

  initial begin
    #22 rst_n = 1'b1;

    // A key read needs a mask
    #10 mask_we = 1'b1;
    repeat (16) #10 addr = addr + 4'd1;
    mask_we = 1'b0;

    #20 start = 1'b1;
    #10 start = 1'b0;
    wait (done);
    #20 $finish;
  end

  always @(wl_all)   $display("edge %0t wl_all %b", $time, wl_all);
  always @(bias_en)  $display("edge %0t bias_en %b", $time, bias_en);
  always @(bus_dis)  $display("edge %0t bus_dis %b", $time, bus_dis);
  always @(pass)     $display("edge %0t pass %b", $time, pass);
  always @(rail_dis) $display("edge %0t rail_dis %b", $time, rail_dis);
  always @(pwr_en)   $display("edge %0t pwr_en %b", $time, pwr_en);
  always @(pre_n)    $display("edge %0t pre_n %b", $time, pre_n);

endmodule
