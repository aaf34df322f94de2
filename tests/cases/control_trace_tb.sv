// Prints every change of the sequencer's outputs through an enrollment and a pattern test.

`timescale 1ns / 1ps

module control_trace_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [1:0]  cmd = 2'b00;
  logic [15:0] dout = 16'h0000;
  logic [3:0]  a;
  logic        wl_en, wl_all, pwr_en, rail_dis, bias_en, sel_bl, sel_blb;
  logic        bus_dis, wr_bl, wr_blb, pass, pre_n, sae, busy, done, fail, key_valid;
  logic [15:0] mask, resp;
  logic [127:0] key;

  morkey_seq sequencer (
    .CLK(clk), .RST_N(rst_n), .CMD(cmd), .START(start), .DOUT(dout), .ADDR(4'd5),
    .MASK_IN(16'h0000), .MASK_WE(1'b0), .A(a), .WL_EN(wl_en), .WL_ALL(wl_all),
    .PWR_EN(pwr_en), .RAIL_DIS(rail_dis), .BIAS_EN(bias_en), .SEL_BL(sel_bl),
    .SEL_BLB(sel_blb), .BUS_DIS(bus_dis), .WR_BL(wr_bl), .WR_BLB(wr_blb), .PASS(pass),
    .PRE_N(pre_n), .SAE(sae), .BUSY(busy), .DONE(done), .FAIL(fail), .MASK(mask),
    .RESP(resp), .KEY(key), .KEY_VALID(key_valid)
  );

  always #5 clk = ~clk;

  // Sense outputs that differ by row and by power-up
  always @(posedge sae)
    dout <= {a, ~a, a ^ {2{wl_en, sel_bl}}, 4'h9} ^ {16{wr_bl}};

  task automatic run(input logic [1:0] command);
    repeat (2) @(negedge clk);
    cmd   = command;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (done);
  endtask

  initial begin
    #22 rst_n = 1'b1;
    run(2'b00);
    run(2'b10);
    #20 $finish;
  end

  initial begin
    #20000;
    $display("no DONE by 20 us");
    $finish;
  end

  // One line a change: time, A, the 13 controls from WL_EN to SAE, BUSY DONE FAIL, MASK and RESP
  logic [12:0] controls;
  logic [2:0]  status;
  assign controls = {wl_en, wl_all, pwr_en, rail_dis, bias_en, sel_bl, sel_blb, bus_dis, wr_bl, wr_blb, pass,
                     pre_n, sae};
  assign status   = {busy, done, fail};

  always @(a, controls, status, mask, resp)
    $strobe("%0t %h %b %b %h %h", $time, a, controls, status, mask, resp);

endmodule
