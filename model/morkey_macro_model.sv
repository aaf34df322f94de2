// Real-number model of the Morkey macro as the sequencer drives it.

`timescale 1ns / 1ps

module morkey_macro_model
  import morkey_cell_pkg::*;
#(
  parameter real             BIAS_BL_MV  = 18.0,  // b_BL, nfet mV
  parameter real             BIAS_BLB_MV = 17.0,  // b_BLB, nfet mV
  parameter real             NOISE_MV    = 1.0,   // sigma of the decision noise
  parameter longint unsigned SEED        = 1,
  parameter real             SETTLE_NS   = 1.0
) (
  input  logic [3:0]  A,
  input  logic        WL_EN,
  input  logic        WL_ALL,
  input  logic        PWR_EN,
  input  logic        RAIL_DIS,
  input  logic        BIAS_EN,
  input  logic        SEL_BL,
  input  logic        SEL_BLB,
  input  logic        BUS_DIS,
  input  logic        WR_BL,
  input  logic        WR_BLB,
  input  logic        PASS,
  input  logic        PRE_N,
  input  logic        SAE,
  output logic [15:0] DOUT
);

  localparam int ROWS    = 16;
  localparam int COLUMNS = 16;

  // STATE
  real          preference [ROWS * COLUMNS];  // x, nfet mV, row-major
  bit           stored [ROWS * COLUMNS];
  bit           holds_data;                   // powered up and not discharged since
  bit           powered;
  bit           floated;                      // Float seen since the last power-up
  real          float_bias;
  bit           sensing;
  bit           row_open;
  logic [3:0]   open_row;
  normal_source noise;

  // Counts and the bias of every power-up, for the bench
  int           power_ups;
  int           reads;
  int           writes;
  int           violations;
  real          biases [$];

  initial begin
    noise      = new(SEED);
    DOUT       = '0;
    holds_data = 1'b0;
    powered    = 1'b0;
    floated    = 1'b0;
    float_bias = 0.0;
    sensing    = 1'b0;
    row_open   = 1'b0;
    open_row   = '0;
    power_ups  = 0;
    reads      = 0;
    writes     = 0;
    violations = 0;
  end

  // CELL FILE
  // One line a cell, "row column x", row 0 and column 0 first; lines starting with # are skipped
  task automatic load(input string path);
    int    file, row, column, cells;
    real   value;
    string line;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "macro model: cannot open %s", path);
    cells = 0;
    while ($fgets(line, file) != 0) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#")
        continue;
      if ($sscanf(line, "%d %d %f", row, column, value) != 3 || cells >= ROWS * COLUMNS
          || row * COLUMNS + column != cells)
        $fatal(1, "macro model: %s: cell %0d is not given as row column x: %s", path, cells, line);
      preference[cells] = value;
      cells++;
    end
    $fclose(file);
    if (cells != ROWS * COLUMNS)
      $fatal(1, "macro model: %s gives %0d cells, not %0d", path, cells, ROWS * COLUMNS);
  endtask

  function automatic void violation(input string rule);
    violations++;
    $display("macro model: %s at %t", rule, $time);
  endfunction

  // POWER-UP
  task automatic power_up_array();
    if (!floated)
      violation("power-up with no Float since the last one");
    if (WL_EN || WL_ALL)
      violation("power-up with word lines open");
    for (int index = 0; index < ROWS * COLUMNS; index++)
      stored[index] = power_up(preference[index], float_bias, NOISE_MV * noise.draw());
    biases.push_back(float_bias);
    power_ups++;
    holds_data = 1'b1;
    floated    = 1'b0;
    float_bias = 0.0;
  endtask

  // RULES
  // Evaluated once the controls of a clock edge have settled, so the order in
  // which registers of the same edge update cannot show up as a glitch.
  task automatic evaluate();
    bit rail_up;

    // Rail
    if (PWR_EN && RAIL_DIS)
      violation("header and rail discharge on together");
    if (!PWR_EN && !RAIL_DIS)
      violation("array rail left floating");
    rail_up = PWR_EN && !RAIL_DIS;
    if (rail_up && !powered)
      power_up_array();
    powered = rail_up;
    if (RAIL_DIS)
      holds_data = 1'b0;

    // Float stores the bus levels on the cell nodes
    if (BIAS_EN && !PASS && !BUS_DIS && !WL_ALL && !WL_EN && !rail_up) begin
      if (SEL_BL && SEL_BLB)
        violation("both bus selects in Float");
      float_bias = SEL_BL ? BIAS_BL_MV : (SEL_BLB ? -BIAS_BLB_MV : 0.0);
      floated    = 1'b1;
    end
    if (BIAS_EN && BUS_DIS)
      violation("bias buffers on with the buses discharged");

    // Word lines
    if (WL_EN && WL_ALL)
      violation("a row and all word lines open together");
    if (WL_ALL && rail_up)
      violation("all word lines open with the rail up");
    if (!PRE_N && (WL_EN || WL_ALL))
      violation("precharge with a row open");
    if (!PRE_N && !rail_up)
      violation("precharge with the rail down");
    if (row_open && WL_EN && A != open_row)
      violation("row address changed with the row open");
    row_open = WL_EN;
    open_row = A;

    // Writes
    if (WR_BL && WR_BLB)
      violation("both write drivers on");
    if ((WR_BL || WR_BLB) && (BUS_DIS || !PASS || BIAS_EN))
      violation("write drivers on without the buses passed to the bitlines");
    if (WL_EN && (WR_BL || WR_BLB)) begin
      if (!holds_data)
        violation("write with the array unpowered");
      for (int column = 0; column < COLUMNS; column++)
        stored[A * COLUMNS + column] = WR_BL;
      writes++;
    end

    // Reads, held by the sense amplifiers until the next SAE
    if (SAE && !sensing) begin
      if (!WL_EN)
        violation("sense with no row open");
      if (!holds_data)
        violation("read of an array that holds no data");
      if (WR_BL || WR_BLB || PASS)
        violation("sense with the buses on the bitlines");
      for (int column = 0; column < COLUMNS; column++)
        DOUT[column] = stored[A * COLUMNS + column];
      reads++;
    end
    sensing = SAE;
  endtask

  always @(A, WL_EN, WL_ALL, PWR_EN, RAIL_DIS, BIAS_EN, SEL_BL, SEL_BLB, BUS_DIS, WR_BL, WR_BLB, PASS, PRE_N,
           SAE) begin
    #(SETTLE_NS);
    evaluate();
  end

endmodule
