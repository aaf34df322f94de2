// Preselection sequencer of the Morkey power-up PUF.

`timescale 1ns / 1ps

module morkey_seq (
  input  logic         CLK,
  input  logic         RST_N,
  input  logic [1:0]   CMD,
  input  logic         START,
  input  logic [15:0]  DOUT,
  input  logic [3:0]   ADDR,
  input  logic [15:0]  MASK_IN,
  input  logic         MASK_WE,

  output logic [3:0]   A,
  output logic         WL_EN,
  output logic         WL_ALL,
  output logic         PWR_EN,
  output logic         RAIL_DIS,
  output logic         BIAS_EN,
  output logic         SEL_BL,
  output logic         SEL_BLB,
  output logic         BUS_DIS,
  output logic         WR_BL,
  output logic         WR_BLB,
  output logic         PASS,
  output logic         PRE_N,
  output logic         SAE,

  output logic         BUSY,
  output logic         DONE,
  output logic         FAIL,
  output logic [15:0]  MASK,
  output logic [15:0]  RESP,
  output logic [127:0] KEY,
  output logic         KEY_VALID
);

  // COMMANDS AND PHASES
  localparam logic [1:0] CMD_ENROLL  = 2'b00;
  localparam logic [1:0] CMD_READ    = 2'b01;
  localparam logic [1:0] CMD_PATTERN = 2'b10;

  localparam int RESET_CLOCKS      = 4;
  localparam int BIAS_CLOCKS       = 6;
  localparam int CLOSE_CLOCKS      = 3;
  localparam int FLOAT_CLOCKS      = 1;
  localparam int RAMP_CLOCKS       = 30;
  localparam int POWER_DOWN_CLOCKS = 2;

  typedef enum logic [3:0] {
    IDLE,
    RESET,
    BIAS,
    CLOSE,
    FLOAT,
    RAMP,
    PRE,
    ACCESS,
    SENSE,
    WRITE_OPEN,
    WRITE_CLOSE,
    POWER_DOWN,
    CHECK,
    PACK
  } phase_t;

  // Sweep number within a command. Enrollment: 0 pass BL, 1 pass BLB.
  // Pattern test: 0 read, 1 write, 2 read back, 3 write complement, 4 read back.
  phase_t      phase, phase_next;
  logic [5:0]  count, count_next;  // clocks left in the phase, minus one
  logic [3:0]  row, row_next;
  logic [2:0]  sweep, sweep_next;
  logic [1:0]  command;
  logic        start_last;
  logic        start_edge;
  logic [9:0]  errors;            // mismatching bits in the pattern test
  logic [15:0] mismatch;          // read-back bits that differ, counted a clock later
  logic        mask_valid;        // a mask enrolled or written since reset
  logic        rejected;          // START answered at once with FAIL
  logic [7:0]  walk;              // mask bit of CHECK and PACK, row in [7:4]
  logic [6:0]  found;             // selected bits passed in the walk
  logic        walking;
  logic        walk_selected;
  logic        walk_data;
  logic        walk_last;         // 128th selected bit
  logic [15:0] walk_mask;         // mask and data rows of the walk
  logic [15:0] walk_row_data;

  logic [15:0] row_data [16];     // pass-BL data, or the last unbiased read
  logic [15:0] row_mask [16];

  assign start_edge = START & ~start_last;
  assign rejected   = CMD == 2'b11 || (CMD == CMD_READ && !mask_valid);

  // PATTERN DATA
  function automatic logic row_parity(input logic [3:0] r);
    return ^r;
  endfunction

  function automatic logic pattern_bit(input logic [3:0] r, input logic [2:0] s);
    return (s >= 3'd3) ? ~row_parity(r) : row_parity(r);
  endfunction

  function automatic logic [4:0] count_ones(input logic [15:0] value);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 16; i++)
      total = total + {4'b0, value[i]};
    return total;
  endfunction

  // NEXT PHASE
  always_comb begin
    phase_next = phase;
    count_next = (count == 6'd0) ? 6'd0 : count - 6'd1;
    row_next   = row;
    sweep_next = sweep;

    case (phase)
      IDLE:
        if (start_edge && (CMD == CMD_ENROLL || CMD == CMD_PATTERN)) begin
          phase_next = RESET;
          count_next = 6'(RESET_CLOCKS - 1);
          sweep_next = 3'd0;
        end else if (start_edge && !rejected) begin
          phase_next = CHECK;
          sweep_next = 3'd0;
        end

      // The key read powers the array up only for a mask of 128 bits or more.
      CHECK:
        if (walk_last) begin
          phase_next = RESET;
          count_next = 6'(RESET_CLOCKS - 1);
        end else if (walk == 8'd255) begin
          phase_next = IDLE;
        end

      RESET:
        if (count == 6'd0) begin
          phase_next = BIAS;
          count_next = 6'(BIAS_CLOCKS - 1);
        end

      BIAS:
        if (count == 6'd0) begin
          phase_next = CLOSE;
          count_next = 6'(CLOSE_CLOCKS - 1);
        end

      CLOSE:
        if (count == 6'd0) begin
          phase_next = FLOAT;
          count_next = 6'(FLOAT_CLOCKS - 1);
        end

      FLOAT:
        if (count == 6'd0) begin
          phase_next = RAMP;
          count_next = 6'(RAMP_CLOCKS - 1);
        end

      RAMP:
        if (count == 6'd0) begin
          phase_next = PRE;
          row_next   = 4'd0;
        end

      PRE:    phase_next = ACCESS;
      ACCESS: phase_next = SENSE;

      SENSE: begin
        row_next = row + 4'd1;
        if (row != 4'd15) begin
          phase_next = PRE;
        end else begin
          sweep_next = sweep + 3'd1;
          if (command == CMD_PATTERN && sweep != 3'd4) begin
            phase_next = WRITE_OPEN;
            row_next   = 4'd15;
          end else begin
            phase_next = POWER_DOWN;
            count_next = 6'(POWER_DOWN_CLOCKS - 1);
          end
        end
      end

      WRITE_OPEN: phase_next = WRITE_CLOSE;

      // Writes run from row 15 down, so the first one opens the row that
      // the last read left open and the address does not change under WL_EN.
      WRITE_CLOSE: begin
        row_next = row - 4'd1;
        if (row != 4'd0) begin
          phase_next = WRITE_OPEN;
        end else begin
          sweep_next = sweep + 3'd1;
          phase_next = PRE;
          row_next   = 4'd0;
        end
      end

      POWER_DOWN:
        if (count == 6'd0) begin
          if (command == CMD_ENROLL && sweep == 3'd1) begin
            phase_next = RESET;
            count_next = 6'(RESET_CLOCKS - 1);
          end else if (command == CMD_READ) begin
            phase_next = PACK;
          end else begin
            phase_next = IDLE;
          end
        end

      // The array is already powered down while the key is packed.
      PACK:
        if (walk_last || walk == 8'd255)
          phase_next = IDLE;

      default: phase_next = IDLE;
    endcase
  end

  // CONTROL LEVELS
  // Every control output is a flip-flop loaded from the decode of the next
  // phase, so the macro sees no decode glitches.
  logic       wl_en_next, wl_all_next, pwr_en_next, rail_dis_next, bias_en_next;
  logic       sel_bl_next, sel_blb_next, bus_dis_next, wr_bl_next, wr_blb_next;
  logic       pass_next, pre_n_next, sae_next;
  always_comb begin
    wl_en_next    = 1'b0;
    wl_all_next   = 1'b0;
    pwr_en_next   = 1'b0;
    rail_dis_next = 1'b1;
    bias_en_next  = 1'b0;
    sel_bl_next   = 1'b0;
    sel_blb_next  = 1'b0;
    bus_dis_next  = 1'b1;
    wr_bl_next    = 1'b0;
    wr_blb_next   = 1'b0;
    pass_next     = 1'b1;
    pre_n_next    = 1'b1;
    sae_next      = 1'b0;

    case (phase_next)
      RESET:
        wl_all_next = 1'b1;

      BIAS: begin
        wl_all_next  = 1'b1;
        bias_en_next = 1'b1;
        bus_dis_next = 1'b0;
        sel_bl_next  = command == CMD_ENROLL && sweep_next == 3'd0;
        sel_blb_next = command == CMD_ENROLL && sweep_next == 3'd1;
      end

      // The word lines close while PASS and the buffers still hold the
      // bitlines, so the access channel charge leaves through the buses.
      CLOSE, FLOAT: begin
        bias_en_next = 1'b1;
        bus_dis_next = 1'b0;
        pass_next    = phase_next == CLOSE;
        sel_bl_next  = command == CMD_ENROLL && sweep_next == 3'd0;
        sel_blb_next = command == CMD_ENROLL && sweep_next == 3'd1;
      end

      // No precharge during the ramp: VDD on the bitlines would leak through
      // the closed access devices into the unresolved cells.
      RAMP: begin
        pwr_en_next   = 1'b1;
        rail_dis_next = 1'b0;
        bus_dis_next  = 1'b0;
        pass_next     = 1'b0;
      end

      PRE: begin
        pwr_en_next   = 1'b1;
        rail_dis_next = 1'b0;
        bus_dis_next  = 1'b0;
        pass_next     = 1'b0;
        pre_n_next    = 1'b0;
      end

      ACCESS, SENSE: begin
        pwr_en_next   = 1'b1;
        rail_dis_next = 1'b0;
        bus_dis_next  = 1'b0;
        pass_next     = 1'b0;
        wl_en_next    = 1'b1;
        sae_next      = phase_next == SENSE;
      end

      WRITE_OPEN, WRITE_CLOSE: begin
        pwr_en_next   = 1'b1;
        rail_dis_next = 1'b0;
        bus_dis_next  = 1'b0;
        wl_en_next    = phase_next == WRITE_OPEN;
        wr_bl_next    = pattern_bit(row_next, sweep_next);
        wr_blb_next   = ~pattern_bit(row_next, sweep_next);
      end

      default: ;
    endcase
  end

  // STATE AND CONTROL REGISTERS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase      <= IDLE;
      count      <= '0;
      row        <= '0;
      sweep      <= '0;
      command    <= '0;
      start_last <= 1'b0;
      WL_EN      <= 1'b0;
      WL_ALL     <= 1'b0;
      PWR_EN     <= 1'b0;
      RAIL_DIS   <= 1'b1;
      BIAS_EN    <= 1'b0;
      SEL_BL     <= 1'b0;
      SEL_BLB    <= 1'b0;
      BUS_DIS    <= 1'b1;
      WR_BL      <= 1'b0;
      WR_BLB     <= 1'b0;
      PASS       <= 1'b1;
      PRE_N      <= 1'b1;
      SAE        <= 1'b0;
    end else begin
      phase      <= phase_next;
      count      <= count_next;
      row        <= row_next;
      sweep      <= sweep_next;
      start_last <= START;
      if (phase == IDLE && start_edge)
        command <= CMD;
      WL_EN      <= wl_en_next;
      WL_ALL     <= wl_all_next;
      PWR_EN     <= pwr_en_next;
      RAIL_DIS   <= rail_dis_next;
      BIAS_EN    <= bias_en_next;
      SEL_BL     <= sel_bl_next;
      SEL_BLB    <= sel_blb_next;
      BUS_DIS    <= bus_dis_next;
      WR_BL      <= wr_bl_next;
      WR_BLB     <= wr_blb_next;
      PASS       <= pass_next;
      PRE_N      <= pre_n_next;
      SAE        <= sae_next;
    end
  end

  // ROW ADDRESS
  // A is loaded on the falling edge, half a clock after WL_EN has fallen
  // (PRE) or before it rises (WRITE_CLOSE). Loaded on the same edge as
  // WL_EN, it let a neighbouring row open to 0.46 V for 170 ps at ss_cold.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N)
      A <= '0;
    else
      case (phase)
        PRE, ACCESS, SENSE, WRITE_OPEN: A <= row;
        WRITE_CLOSE:                    A <= (row == 4'd0) ? 4'd0 : row - 4'd1;
        default:                        A <= '0;
      endcase
  end

  // ROW DATA AND PATTERN CHECK
  // DOUT is taken on the edge that ends SENSE. The sense amplifier holds it
  // until the next SAE, so this leaves most of a clock for it to resolve.
  logic [15:0] expected;
  assign expected = {16{pattern_bit(row, sweep)}};

  // One write port into the mask: the second enrollment pass, or the host.
  // Host writes are taken only while idle, so a running command keeps the
  // mask that it started with.
  logic        mask_compare;
  logic        mask_write;
  logic [3:0]  mask_row;
  logic [15:0] mask_value;
  assign mask_compare = phase == SENSE && command == CMD_ENROLL && sweep != 3'd0;
  assign mask_write   = mask_compare || (phase == IDLE && MASK_WE);
  assign mask_row     = mask_compare ? row : ADDR;
  assign mask_value   = mask_compare ? ~(row_data[row] ^ DOUT) : MASK_IN;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      for (int i = 0; i < 16; i++) begin
        row_data[i] <= '0;
        row_mask[i] <= '0;
      end
      errors     <= '0;
      mismatch   <= '0;
      mask_valid <= 1'b0;
    end else begin
      // The read-back is compared in the clock that takes DOUT and counted in the next,
      // because DOUT, the count and the add did not fit in one clock at the slow corner.
      mismatch <= (phase == SENSE && command == CMD_PATTERN && sweep != 3'd0) ? DOUT ^ expected : '0;
      if (phase == IDLE && start_edge)
        errors <= '0;
      else
        errors <= errors + {5'b0, count_ones(mismatch)};

      if (mask_write)
        row_mask[mask_row] <= mask_value;

      if ((phase == IDLE && MASK_WE) || (phase == POWER_DOWN && phase_next == IDLE && command == CMD_ENROLL))
        mask_valid <= 1'b1;

      if (phase == SENSE) begin
        case (command)
          CMD_ENROLL:
            if (sweep == 3'd0)
              row_data[row] <= DOUT;
          CMD_READ:
            row_data[row] <= DOUT;
          CMD_PATTERN:
            if (sweep == 3'd0)
              row_data[row] <= DOUT;
          default: ;
        endcase
      end
    end
  end

  // STATUS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      BUSY <= 1'b0;
      DONE <= 1'b0;
      FAIL <= 1'b0;
      MASK <= '0;
      RESP <= '0;
    end else begin
      if (!walking) begin
        MASK <= row_mask[ADDR];
        RESP <= row_data[ADDR];
      end

      if (phase == IDLE && start_edge) begin
        BUSY <= !rejected;
        DONE <= rejected;
        FAIL <= rejected;
      end else if (phase != IDLE && phase_next == IDLE) begin
        BUSY <= 1'b0;
        DONE <= 1'b1;
        FAIL <= (command == CMD_PATTERN && errors != '0) || ((phase == CHECK || phase == PACK) && !walk_last);
      end
    end
  end

  // MASK WALK AND KEY
  // One mask bit a clock, row 0 and column 0 first. CHECK counts the
  // selected bits before the power-up, PACK shifts the read value of each
  // selected bit into KEY from the top, so the first lands in KEY[0].
  // The walk has row multiplexers of its own, because sharing those of
  // MASK and RESP put ADDR on a path to FAIL and KEY that missed setup at
  // the slow corner. MASK and RESP still hold their last row meanwhile.
  assign walking       = phase == CHECK || phase == PACK;
  assign walk_mask     = row_mask[walk[7:4]];
  assign walk_row_data = row_data[walk[7:4]];
  assign walk_selected = walk_mask[walk[3:0]];
  assign walk_data     = walk_row_data[walk[3:0]];
  assign walk_last     = walk_selected && found == 7'd127;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      walk      <= '0;
      found     <= '0;
      KEY       <= '0;
      KEY_VALID <= 1'b0;
    end else begin
      if (walking) begin
        walk  <= walk + 8'd1;
        found <= found + {6'b0, walk_selected};
      end else begin
        walk  <= '0;
        found <= '0;
      end

      if (phase == IDLE && start_edge) begin
        KEY       <= '0;
        KEY_VALID <= 1'b0;
      end else if (phase == PACK && walk_selected) begin
        KEY       <= {walk_data, KEY[127:1]};
        KEY_VALID <= walk_last;
      end
    end
  end

endmodule

// Icarus top level for ngspice d_cosim. The shim keeps each port in one
// 32-bit word, so the pins are packed into ports of at most 32 bits, most
// significant bit first in the d_cosim vectors.
module morkey_seq_cosim (
  input  logic [9:0]  control_in,  // CLK RST_N START CMD[1:0] ADDR[3:0] MASK_WE
  input  logic [15:0] dout_in,
  input  logic [15:0] mask_in,
  output logic [19:0] control_out, // A[3:0] WL_EN WL_ALL PWR_EN ... SAE BUSY DONE FAIL
  output logic [15:0] mask_out,
  output logic [15:0] resp_out
);

  logic         rail_dis, bus_dis, pass, pre_n;
  logic [127:0] key;
  logic         key_valid;

  // Controls that are high in the safe state leave inverted and pass a kit
  // inverter. d_cosim outputs are low at the operating point, before Icarus
  // applies the reset, so this keeps the macro safe from time zero.
  assign control_out[12] = ~rail_dis;
  assign control_out[8]  = ~bus_dis;
  assign control_out[5]  = ~pass;
  assign control_out[4]  = ~pre_n;

  morkey_seq sequencer (
    .CLK       (control_in[9]),
    .RST_N     (control_in[8]),
    .START     (control_in[7]),
    .CMD       (control_in[6:5]),
    .ADDR      (control_in[4:1]),
    .MASK_WE   (control_in[0]),
    .DOUT      (dout_in),
    .MASK_IN   (mask_in),
    .A         (control_out[19:16]),
    .WL_EN     (control_out[15]),
    .WL_ALL    (control_out[14]),
    .PWR_EN    (control_out[13]),
    .RAIL_DIS  (rail_dis),
    .BIAS_EN   (control_out[11]),
    .SEL_BL    (control_out[10]),
    .SEL_BLB   (control_out[9]),
    .BUS_DIS   (bus_dis),
    .WR_BL     (control_out[7]),
    .WR_BLB    (control_out[6]),
    .PASS      (pass),
    .PRE_N     (pre_n),
    .SAE       (control_out[3]),
    .BUSY      (control_out[2]),
    .DONE      (control_out[1]),
    .FAIL      (control_out[0]),
    .MASK      (mask_out),
    .RESP      (resp_out),
    .KEY       (key),
    .KEY_VALID (key_valid)
  );

  // PROGRESS
  // Every phase change is written to progress.txt in the simulation folder and flushed, so a
  // user waiting on a long transient can follow it.
  integer progress;
  initial progress = $fopen("progress.txt", "w");

  always @(sequencer.phase) begin
    $fwrite(progress, "%0t %s\n", $time, sequencer.phase.name());
    $fflush(progress);
  end

endmodule
