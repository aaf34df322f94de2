// Self-checking bench of the sequencer around the macro model.

`timescale 1ns / 1ps

module logic_bench_tb;

  localparam real BIAS_BL_MV  = 18.0;
  localparam real BIAS_BLB_MV = 17.0;
  localparam real NOISE_MV    = 1.0;
  localparam real GUARD_SIGMA = 6.0;   // smallest distance of a cell from a decision edge

  localparam logic [1:0] ENROLL  = 2'b00;
  localparam logic [1:0] READ    = 2'b01;
  localparam logic [1:0] PATTERN = 2'b10;
  localparam logic [1:0] UNUSED  = 2'b11;

  localparam int CELLS        = 256;
  localparam int KEY_BITS     = 128;
  localparam int LONGEST_CMD  = 1200;  // clocks, above the longest key read

  // SEQUENCER AND MACRO
  logic         clk = 1'b0;
  logic         rst_n = 1'b1;
  logic [1:0]   cmd = ENROLL;
  logic         start = 1'b0;
  logic [3:0]   addr = '0;
  logic [15:0]  mask_in = '0;
  logic         mask_we = 1'b0;
  logic [15:0]  dout, model_dout;
  logic [15:0]  stuck_low = '0;        // sense amplifier outputs held low by the bench

  logic [3:0]   a;
  logic         wl_en, wl_all, pwr_en, rail_dis, bias_en, sel_bl, sel_blb;
  logic         bus_dis, wr_bl, wr_blb, pass, pre_n, sae;
  logic         busy, done, fail, key_valid;
  logic [15:0]  mask, resp;
  logic [127:0] key;

  assign dout = model_dout & ~stuck_low;

  morkey_seq sequencer (
    .CLK(clk), .RST_N(rst_n), .CMD(cmd), .START(start), .DOUT(dout), .ADDR(addr),
    .MASK_IN(mask_in), .MASK_WE(mask_we), .A(a), .WL_EN(wl_en), .WL_ALL(wl_all),
    .PWR_EN(pwr_en), .RAIL_DIS(rail_dis), .BIAS_EN(bias_en), .SEL_BL(sel_bl),
    .SEL_BLB(sel_blb), .BUS_DIS(bus_dis), .WR_BL(wr_bl), .WR_BLB(wr_blb), .PASS(pass),
    .PRE_N(pre_n), .SAE(sae), .BUSY(busy), .DONE(done), .FAIL(fail), .MASK(mask),
    .RESP(resp), .KEY(key), .KEY_VALID(key_valid)
  );

  morkey_macro_model #(
    .BIAS_BL_MV(BIAS_BL_MV), .BIAS_BLB_MV(BIAS_BLB_MV), .NOISE_MV(NOISE_MV), .SEED(64'd11)
  ) macro (
    .A(a), .WL_EN(wl_en), .WL_ALL(wl_all), .PWR_EN(pwr_en), .RAIL_DIS(rail_dis),
    .BIAS_EN(bias_en), .SEL_BL(sel_bl), .SEL_BLB(sel_blb), .BUS_DIS(bus_dis), .WR_BL(wr_bl),
    .WR_BLB(wr_blb), .PASS(pass), .PRE_N(pre_n), .SAE(sae), .DOUT(model_dout)
  );

  always #5 clk = ~clk;

  // Phases in which reset is applied, by their names in the sequencer
  string enroll_phases [9] = '{"RESET", "BIAS", "CLOSE", "FLOAT", "RAMP", "PRE", "ACCESS", "SENSE", "POWER_DOWN"};
  string read_phases [11] = '{"CHECK", "RESET", "BIAS", "CLOSE", "FLOAT", "RAMP", "PRE", "ACCESS", "SENSE",
                              "POWER_DOWN", "PACK"};
  string pattern_phases [2] = '{"WRITE_OPEN", "WRITE_CLOSE"};

  bit none [CELLS] = '{default: 1'b0};
  bit all_ones [CELLS] = '{default: 1'b1};

  // CHECKS
  int    failures = 0;
  int    checks = 0;
  int    case_failures = 0;
  string case_name = "start";

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("miss %s: %s (at %t)", case_name, what, $time);
    end
  endfunction

  int case_violations;

  task automatic begin_case(input string name);
    case_name       = name;
    case_failures   = 0;
    case_violations = macro.violations;
  endtask

  task automatic end_case();
    check(macro.violations == case_violations, $sformatf("%0d macro rule violations",
                                                        macro.violations - case_violations));
    $display("case %s %s", case_name, case_failures == 0 ? "pass" : "miss");
  endtask

  function automatic bit safe_state();
    return !wl_en && !wl_all && !pwr_en && rail_dis && !bias_en && !sel_bl && !sel_blb && bus_dis
           && !wr_bl && !wr_blb && pass && pre_n && !sae;
  endfunction

  // Controls must be in the safe state whenever the sequencer is idle
  bit idle_monitor = 1'b0;
  always @(negedge clk)
    if (idle_monitor && rst_n && !busy && !safe_state())
      check(1'b0, "controls out of the safe state while idle");

  always @(negedge clk)
    if (idle_monitor && rst_n && key_valid && busy)
      check(1'b0, "KEY_VALID high while busy");

  // POWER-UP TIMING
  // Every power-up from the rise of WL_ALL to its 16th read, against the phase table. The
  // controls are sampled 1 ns before each rising edge, after A has moved on the falling edge.
  localparam int RESET_CLOCKS = 4;
  localparam int BIAS_CLOCKS  = 6;
  localparam int CLOSE_CLOCKS = 3;
  localparam int FLOAT_CLOCKS = 1;
  localparam int RAMP_CLOCKS  = 30;
  localparam int BIAS_START   = RESET_CLOCKS;
  localparam int CLOSE_START  = BIAS_START + BIAS_CLOCKS;
  localparam int FLOAT_START  = CLOSE_START + CLOSE_CLOCKS;
  localparam int RAMP_START   = FLOAT_START + FLOAT_CLOCKS;
  localparam int READ_START   = RAMP_START + RAMP_CLOCKS;
  localparam int READ_END     = READ_START + 16 * 3;

  typedef struct packed {
    logic [3:0] a;
    logic       wl_en, wl_all, pwr_en, rail_dis, bias_en, bus_dis, wr_bl, wr_blb, pass, pre_n, sae;
  } levels_t;

  function automatic levels_t phase_table(input int clock);
    levels_t levels = '{a: 4'd0, wl_en: 1'b0, wl_all: 1'b0, pwr_en: 1'b0, rail_dis: 1'b1, bias_en: 1'b0,
                        bus_dis: 1'b1, wr_bl: 1'b0, wr_blb: 1'b0, pass: 1'b1, pre_n: 1'b1, sae: 1'b0};
    int step;
    if (clock < BIAS_START) begin
      levels.wl_all = 1'b1;
    end else if (clock < CLOSE_START) begin
      levels.wl_all  = 1'b1;
      levels.bias_en = 1'b1;
      levels.bus_dis = 1'b0;
    end else if (clock < RAMP_START) begin
      levels.bias_en = 1'b1;
      levels.bus_dis = 1'b0;
      levels.pass    = clock < FLOAT_START;
    end else begin
      levels.pwr_en   = 1'b1;
      levels.rail_dis = 1'b0;
      levels.bus_dis  = 1'b0;
      levels.pass     = 1'b0;
      if (clock >= READ_START) begin
        step          = (clock - READ_START) % 3;    // PRE, ACCESS, SENSE
        levels.a      = 4'((clock - READ_START) / 3);
        levels.pre_n  = step != 0;
        levels.wl_en  = step != 0;
        levels.sae    = step == 2;
      end
    end
    return levels;
  endfunction

  function automatic string describe(input levels_t levels);
    return $sformatf("A=%0d WL_EN=%b WL_ALL=%b PWR_EN=%b RAIL_DIS=%b BIAS_EN=%b BUS_DIS=%b WR_BL=%b WR_BLB=%b PASS=%b PRE_N=%b SAE=%b",
                     levels.a, levels.wl_en, levels.wl_all, levels.pwr_en, levels.rail_dis, levels.bias_en,
                     levels.bus_dis, levels.wr_bl, levels.wr_blb, levels.pass, levels.pre_n, levels.sae);
  endfunction

  levels_t seen_levels;
  assign seen_levels = '{a: a, wl_en: wl_en, wl_all: wl_all, pwr_en: pwr_en, rail_dis: rail_dis, bias_en: bias_en,
                         bus_dis: bus_dis, wr_bl: wr_bl, wr_blb: wr_blb, pass: pass, pre_n: pre_n, sae: sae};

  int    power_up_clock = -1;
  string power_up_error;
  logic  held_bl, held_blb;

  always @(negedge clk) begin
    #4;
    if (!rst_n) begin
      power_up_clock = -1;
    end else begin
      if (power_up_clock < 0 && wl_all) begin
        power_up_clock = 0;
        power_up_error = "";
      end
      if (power_up_clock >= 0) begin
        if (power_up_clock == BIAS_START) begin
          held_bl  = sel_bl;
          held_blb = sel_blb;
        end
        if (power_up_error == "" && seen_levels != phase_table(power_up_clock))
          power_up_error = $sformatf("clock %0d gives %s, not %s", power_up_clock, describe(seen_levels),
                                     describe(phase_table(power_up_clock)));
        if (power_up_error == "" && power_up_clock >= BIAS_START && power_up_clock < RAMP_START
            && (sel_bl != held_bl || sel_blb != held_blb || (sel_bl && sel_blb)))
          power_up_error = $sformatf("bus selects change or are both set in clock %0d", power_up_clock);
        if (power_up_error == "" && (power_up_clock < BIAS_START || power_up_clock >= RAMP_START)
            && (sel_bl || sel_blb))
          power_up_error = $sformatf("bus select set outside Bias to Float in clock %0d", power_up_clock);
        power_up_clock++;
        if (power_up_clock == READ_END) begin
          check(power_up_error == "", {"power-up controls follow the phase table: ", power_up_error});
          power_up_clock = -1;
        end
      end
    end
  end

  // EXPECTATIONS FROM THE CELLS
  bit expect_bl [CELLS];
  bit expect_blb [CELLS];
  bit expect_unbiased [CELLS];
  bit expect_mask [CELLS];
  bit expect_key [KEY_BITS];
  int expect_selected;

  task automatic expect_from_cells(input string path);
    real x;
    bit  guarded;
    macro.load(path);
    guarded = 1'b1;
    expect_selected = 0;
    for (int index = 0; index < CELLS; index++) begin
      x = macro.preference[index];
      guarded &= (x + BIAS_BL_MV > GUARD_SIGMA * NOISE_MV || x + BIAS_BL_MV < -GUARD_SIGMA * NOISE_MV)
              && (x > GUARD_SIGMA * NOISE_MV || x < -GUARD_SIGMA * NOISE_MV)
              && (x - BIAS_BLB_MV > GUARD_SIGMA * NOISE_MV || x - BIAS_BLB_MV < -GUARD_SIGMA * NOISE_MV);
      expect_bl[index]       = x + BIAS_BL_MV > 0.0;
      expect_blb[index]      = x - BIAS_BLB_MV > 0.0;
      expect_unbiased[index] = x > 0.0;
      expect_mask[index]     = expect_bl[index] == expect_blb[index];
      if (expect_mask[index] && expect_selected < KEY_BITS)
        expect_key[expect_selected] = expect_bl[index];
      expect_selected += int'(expect_mask[index]);
    end
    check(guarded, $sformatf("every cell of %s at least %0.0f noise sigmas from each decision edge", path,
                             GUARD_SIGMA));
    $display("cells %s: %0d selected", path, expect_selected);
  endtask

  // HOST OPERATIONS
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic issue(input logic [1:0] command);
    @(negedge clk);
    cmd   = command;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // Waits for DONE and checks that the array was left powered down
  task automatic wait_done(output bit seen);
    int waited = 0;
    while (!done && waited < LONGEST_CMD) begin
      @(negedge clk);
      waited++;
    end
    seen = done;
    check(seen, "DONE within the longest command");
    check(!busy, "BUSY low with DONE");
    check(safe_state() && !macro.holds_data, "array powered down at DONE");
  endtask

  task automatic write_mask(input bit bits [CELLS], input int rows);
    for (int row = 0; row < rows; row++) begin
      @(negedge clk);
      addr    = 4'(row);
      mask_we = 1'b1;
      for (int column = 0; column < 16; column++)
        mask_in[column] = bits[row * 16 + column];
    end
    @(negedge clk);
    mask_we = 1'b0;
  endtask

  // MASK and RESP are registered, so each row is taken a clock after ADDR
  task automatic read_rows(output bit mask_bits [CELLS], output bit resp_bits [CELLS]);
    for (int row = 0; row < 16; row++) begin
      @(negedge clk);
      addr = 4'(row);
      @(negedge clk);
      for (int column = 0; column < 16; column++) begin
        mask_bits[row * 16 + column] = mask[column];
        resp_bits[row * 16 + column] = resp[column];
      end
    end
  endtask

  function automatic int differing(input bit left [CELLS], input bit right [CELLS]);
    int count = 0;
    for (int index = 0; index < CELLS; index++)
      count += int'(left[index] != right[index]);
    return count;
  endfunction

  function automatic int key_errors();
    int count = 0;
    for (int bit_index = 0; bit_index < KEY_BITS; bit_index++)
      count += int'(key[bit_index] != expect_key[bit_index]);
    return count;
  endfunction

  // First selected bits of the expected mask only
  function automatic void truncated_mask(input int keep, output bit bits [CELLS]);
    int kept = 0;
    for (int index = 0; index < CELLS; index++) begin
      bits[index] = expect_mask[index] && kept < keep;
      kept += int'(bits[index]);
    end
  endfunction

  task automatic apply_reset();
    #2 rst_n = 1'b0;
    #1;
    check(safe_state(), "controls safe within 1 ns of RST_N");
    check(!busy && !done && !fail && !key_valid && key == '0, "status and key cleared by RST_N");
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic check_powered_down_after_reset();
    #(2.0);
    check(!macro.holds_data && safe_state(), "array discharged after RST_N");
  endtask

  // COMMAND CHECKS
  task automatic expect_rejected(input logic [1:0] command, input string why);
    int ups = macro.power_ups;
    issue(command);
    check(done && fail && !busy, $sformatf("DONE and FAIL at once for %s", why));
    clocks(60);
    check(macro.power_ups == ups, $sformatf("no power-up for %s", why));
    check(!key_valid && key == '0, $sformatf("no key for %s", why));
  endtask

  // A key read whose mask walk finds fewer than 128 bits
  task automatic expect_refused(input string why);
    int ups = macro.power_ups;
    bit seen;
    issue(READ);
    wait_done(seen);
    check(fail, $sformatf("FAIL for %s", why));
    check(macro.power_ups == ups, $sformatf("no power-up for %s", why));
    check(!key_valid && key == '0, $sformatf("no key for %s", why));
  endtask

  task automatic expect_key_read(input string what);
    int  ups = macro.power_ups;
    bit  seen;
    bit  mask_bits [CELLS];
    bit  resp_bits [CELLS];
    issue(READ);
    check(busy && !done, "key read accepted");
    wait_done(seen);
    check(!fail, $sformatf("no FAIL in the key read %s", what));
    check(key_valid, $sformatf("KEY_VALID after the key read %s", what));
    check(key_errors() == 0, $sformatf("KEY %s differs from the enrolled key in %0d bits", what, key_errors()));
    check(macro.power_ups == ups + 1 && macro.biases[macro.biases.size() - 1] == 0.0,
          "one unbiased power-up in the key read");
    read_rows(mask_bits, resp_bits);
    check(differing(resp_bits, expect_unbiased) == 0,
          $sformatf("RESP differs from the unbiased power-up in %0d bits", differing(resp_bits, expect_unbiased)));
  endtask

  task automatic expect_enrollment();
    int  ups = macro.power_ups;
    bit  seen;
    bit  mask_bits [CELLS];
    bit  resp_bits [CELLS];
    issue(ENROLL);
    check(busy && !done, "enrollment accepted");
    wait_done(seen);
    check(!fail && !key_valid, "enrollment ends with no FAIL and no key");
    check(macro.power_ups == ups + 2, "two power-ups in the enrollment");
    if (macro.power_ups == ups + 2)
      check(macro.biases[ups] == BIAS_BL_MV && macro.biases[ups + 1] == -BIAS_BLB_MV,
            "pass BL then pass BLB");
    read_rows(mask_bits, resp_bits);
    check(differing(mask_bits, expect_mask) == 0,
          $sformatf("MASK differs from the expected mask in %0d bits", differing(mask_bits, expect_mask)));
    check(differing(resp_bits, expect_bl) == 0,
          $sformatf("RESP differs from pass BL in %0d bits", differing(resp_bits, expect_bl)));
  endtask

  // Starts a command and applies reset when the sequencer first enters the phase
  task automatic reset_in_phase(input logic [1:0] command, input string phase);
    int waited = 0;
    bit mask_bits [CELLS];
    bit resp_bits [CELLS];
    if (command == READ)
      write_mask(expect_mask, 16);
    issue(command);
    while (sequencer.phase.name() != phase && waited < LONGEST_CMD) begin
      @(negedge clk);
      waited++;
    end
    check(sequencer.phase.name() == phase, $sformatf("command %0d reaches %s", command, phase));
    apply_reset();
    check_powered_down_after_reset();
    read_rows(mask_bits, resp_bits);
    check(differing(mask_bits, none) == 0 && differing(resp_bits, none) == 0,
          $sformatf("mask and read data cleared by a reset in %s", phase));
    clocks(2);
    check(safe_state() && !busy && !done, $sformatf("idle after a reset in %s", phase));
  endtask

  // CASES
  initial begin
    string cells, narrow_cells;
    bit    seen;
    int    ups;
    bit    mask_bits [CELLS];
    bit    resp_bits [CELLS];
    bit    loaded [CELLS];

    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("cells=%s", cells) || !$value$plusargs("narrow_cells=%s", narrow_cells))
      $fatal(1, "logic bench: give +cells=FILE and +narrow_cells=FILE");

    begin_case("cell_file");
    expect_from_cells(cells);
    check(expect_selected >= KEY_BITS, "the typical die selects 128 cells or more");
    end_case();

    begin_case("power_on_reset");
    #3 rst_n = 1'b0;
    #1;
    check(safe_state(), "controls safe in reset");
    check(!busy && !done && !fail && !key_valid && key == '0, "status and key cleared in reset");
    clocks(2);
    rst_n = 1'b1;
    read_rows(mask_bits, resp_bits);
    check(differing(mask_bits, none) == 0, "mask empty after reset");
    idle_monitor = 1'b1;
    end_case();

    begin_case("unused_command");
    expect_rejected(UNUSED, "CMD 11");
    end_case();

    begin_case("key_read_without_mask");
    expect_rejected(READ, "a key read with no mask");
    end_case();

    begin_case("enrollment");
    expect_enrollment();
    end_case();

    begin_case("key_read");
    expect_key_read("after enrollment");
    end_case();

    begin_case("key_read_repeated");
    expect_key_read("repeated");
    end_case();

    begin_case("start_while_busy");
    ups = macro.power_ups;
    issue(READ);
    clocks(20);
    issue(UNUSED);
    check(busy && !done && !fail, "CMD 11 ignored while busy");
    clocks(150);
    issue(ENROLL);
    check(busy && !done, "enrollment ignored while busy");
    clocks(40);
    issue(PATTERN);
    wait_done(seen);
    check(!fail && key_valid && key_errors() == 0, "key read finished unchanged");
    check(macro.power_ups == ups + 1, "only the key read's power-up");
    end_case();

    begin_case("mask_write_while_busy");
    issue(READ);
    while (busy) begin
      @(negedge clk);
      addr    = addr + 4'd1;
      mask_in = ~mask_in;
      mask_we = busy;
    end
    mask_we = 1'b0;
    wait_done(seen);
    check(!fail && key_valid && key_errors() == 0, "key unchanged by mask writes while busy");
    read_rows(mask_bits, resp_bits);
    check(differing(mask_bits, expect_mask) == 0, "mask writes while busy dropped");
    end_case();

    begin_case("mask_reload_after_reset");
    apply_reset();
    check_powered_down_after_reset();
    read_rows(mask_bits, resp_bits);
    check(differing(mask_bits, none) == 0, "mask cleared by reset");
    expect_rejected(READ, "a key read after reset");
    write_mask(expect_mask, 16);
    read_rows(mask_bits, resp_bits);
    check(differing(mask_bits, expect_mask) == 0, "MASK reads back the written mask");
    expect_key_read("after the mask reload");
    end_case();

    begin_case("mask_of_127_bits");
    apply_reset();
    truncated_mask(KEY_BITS - 1, loaded);
    write_mask(loaded, 16);
    expect_refused("a mask of 127 bits");
    end_case();

    begin_case("mask_of_128_bits");
    truncated_mask(KEY_BITS, loaded);
    write_mask(loaded, 16);
    expect_key_read("with a mask of exactly 128 bits");
    end_case();

    begin_case("mask_of_one_row");
    apply_reset();
    write_mask(all_ones, 1);
    expect_refused("a mask of one row");
    write_mask(expect_mask, 16);
    end_case();

    begin_case("pattern_test");
    ups = macro.power_ups;
    issue(PATTERN);
    check(busy && !done, "pattern test accepted");
    wait_done(seen);
    check(!fail, "pattern test passes on a good array");
    check(!key_valid && key == '0, "no key after the pattern test");
    check(macro.power_ups == ups + 1 && macro.biases[macro.biases.size() - 1] == 0.0,
          "one unbiased power-up in the pattern test");
    read_rows(mask_bits, resp_bits);
    check(differing(resp_bits, expect_unbiased) == 0, "RESP holds the unbiased power-up");
    end_case();

    begin_case("pattern_test_stuck_sense");
    ups = macro.writes;
    stuck_low = 16'h0020;
    issue(PATTERN);
    wait_done(seen);
    check(fail, "pattern test fails with a sense output stuck low");
    check(macro.writes == ups + 32, "32 row writes in the pattern test");
    stuck_low = '0;
    end_case();

    begin_case("enrollment_too_few_cells");
    expect_from_cells(narrow_cells);
    check(expect_selected < KEY_BITS, "the narrow die selects fewer than 128 cells");
    expect_enrollment();
    expect_refused("an enrolled mask of too few bits");
    expect_from_cells(cells);
    write_mask(expect_mask, 16);
    end_case();

    begin_case("reset_in_every_phase");
    foreach (enroll_phases[index])
      reset_in_phase(ENROLL, enroll_phases[index]);
    foreach (read_phases[index])
      reset_in_phase(READ, read_phases[index]);
    foreach (pattern_phases[index])
      reset_in_phase(PATTERN, pattern_phases[index]);
    end_case();

    begin_case("recovery_after_resets");
    expect_enrollment();
    expect_key_read("after the resets");
    end_case();

    $display("checks %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
