`timescale 1ns / 1ps

module probe_ctrl (
    input  logic        cfg_clk,
    input  logic        rst_n,
    input  logic [3:0]  row,
    input  logic [2:0]  col,
    input  logic [2:0]  op,
    input  logic        half,
    input  logic        din,
    output logic [86:0] lines
);

  // Line order follows the snm_core port list, lines[86] = cut0 down to lines[0] = spin.
  // Row line: ROW_TOP - ROW_STRIDE * r - offset (cal row r = 8).
  // Column line: COL_TOP - COL_STRIDE * c - offset.
  localparam int ROW_TOP    = 86;
  localparam int ROW_STRIDE = 4;
  localparam int CUT        = 0;
  localparam int FRC        = 1;
  localparam int SNS        = 2;
  localparam int WL         = 3;   // rows 0 to 7 only
  localparam int COL_TOP    = 51;
  localparam int COL_STRIDE = 6;
  localparam int CFRC       = 0;
  localparam int CSNS       = 1;
  localparam int PBL        = 2;
  localparam int PBLB       = 3;
  localparam int WBL        = 4;
  localparam int WBLB       = 5;
  localparam int PFRC       = 3;
  localparam int HQ         = 2;
  localparam int HQB        = 1;
  localparam int SPIN       = 0;

  localparam logic [2:0] OP_IDLE      = 3'd0;
  localparam logic [2:0] OP_WRITE     = 3'd1;
  localparam logic [2:0] OP_OPEN      = 3'd2;
  localparam logic [2:0] OP_READ      = 3'd3;
  localparam logic [2:0] OP_CLOSE     = 3'd4;
  localparam logic [2:0] OP_HOLD_SNM  = 3'd5;
  localparam logic [2:0] OP_READ_SNM  = 3'd6;
  localparam logic [2:0] OP_WRITE_SNM = 3'd7;

  // phase of the lines toward a configuration
  localparam logic [1:0] PHASE_IDLE = 2'd0;  // idle lines
  localparam logic [1:0] PHASE_CUT  = 2'd1;  // loop of the row opened, every other line idle
  localparam logic [1:0] PHASE_ON   = 2'd2;  // the full line set of the operation

  // normalized configuration {op, row, col, half, din}
  localparam int CONFIG_BITS = 12;
  localparam logic [CONFIG_BITS-1:0] CONFIG_IDLE = '0;

  function automatic logic has_cut(input logic [CONFIG_BITS-1:0] cfg);
    has_cut = cfg[11:9] >= OP_OPEN;
  endfunction

  function automatic logic [86:0] decode(input logic [CONFIG_BITS-1:0] cfg, input logic [1:0] phase_in,
                                         input logic meter_in);
    logic [2:0] op_c;
    logic [3:0] r;
    logic [2:0] c;
    logic       h;
    logic       d;
    int         row_bit;
    int         col_bit;
    {op_c, r, c, h, d} = cfg;
    row_bit = ROW_TOP - ROW_STRIDE * int'(r);
    col_bit = COL_TOP - COL_STRIDE * int'(c);

    decode = '0;
    for (int k = 0; k < 8; k++) begin
      decode[COL_TOP - COL_STRIDE * k - PBL]  = 1'b1;
      decode[COL_TOP - COL_STRIDE * k - PBLB] = 1'b1;
    end

    if (phase_in != PHASE_IDLE && op_c != OP_IDLE) begin
      if (has_cut(cfg))
        decode[row_bit - CUT] = 1'b1;

      if (phase_in == PHASE_ON) begin
        case (op_c)
          OP_WRITE: begin
            decode[row_bit - WL]      = 1'b1;
            decode[col_bit - PBL]     = 1'b0;
            decode[col_bit - PBLB]    = 1'b0;
            decode[col_bit - WBL]     = ~d;
            decode[col_bit - WBLB]    = d;
          end
          OP_READ: begin
            decode[row_bit - SNS]     = 1'b1;
            decode[col_bit - CSNS]    = 1'b1;
            decode[HQ]                = 1'b1;
          end
          OP_HOLD_SNM, OP_READ_SNM, OP_WRITE_SNM: begin
            decode[row_bit - FRC]     = 1'b1;
            decode[row_bit - SNS]     = 1'b1;
            for (int k = 0; k < 8; k++)
              decode[COL_TOP - COL_STRIDE * k - CFRC] = 1'b1;
            decode[col_bit - CSNS]    = 1'b1;
            decode[PFRC]              = 1'b1;
            decode[HQ]                = ~h;
            decode[HQB]               = h;
            decode[SPIN]              = meter_in;
            if (op_c != OP_HOLD_SNM) begin
              if (r != 4'd8)
                decode[row_bit - WL]  = 1'b1;
              for (int k = 0; k < 8; k++) begin
                decode[COL_TOP - COL_STRIDE * k - PBL]  = 1'b0;
                decode[COL_TOP - COL_STRIDE * k - PBLB] = 1'b0;
              end
              decode[col_bit - PBLB]  = 1'b1;
              if (op_c == OP_READ_SNM)
                decode[col_bit - PBL] = 1'b1;
              else
                decode[col_bit - WBL] = 1'b1;
            end
          end
          default: ;
        endcase
      end
    end
  endfunction

  logic                   incoming_valid;
  logic [CONFIG_BITS-1:0] incoming_fields;
  logic [CONFIG_BITS-1:0] incoming;
  logic [CONFIG_BITS-1:0] target;
  logic [CONFIG_BITS-1:0] active;
  logic [CONFIG_BITS-1:0] active_next;
  logic [1:0]             phase;
  logic [1:0]             phase_next;
  logic [CONFIG_BITS-1:0] active_step;
  logic [1:0]             phase_step;
  logic [1:0]             phase_break;
  logic                   changed;
  logic                   same_address;
  logic                   target_idle;
  logic                   target_cut;
  logic                   active_cut;
  logic                   meter;

  // rows 0 to 7 take every op, the cal row only the SNM ops; the rest act as idle
  assign incoming_valid  = (op != OP_IDLE && row < 4'd8) || (op >= OP_HOLD_SNM && row == 4'd8);
  assign incoming_fields = {op, row, col, half & (op >= OP_HOLD_SNM), din & (op == OP_WRITE)};
  assign incoming        = incoming_valid ? incoming_fields : CONFIG_IDLE;
  // din of the SNM ops is the meter bit. It stays out of the configuration, so
  // a change of it never sets changed and moves only the pin TG, on the edge
  // that takes it. The pin TG still waits for the full SNM line set.
  assign meter           = din & (op >= OP_HOLD_SNM);
  // the pins settle half a cfg_clk period before the edge, so the fields are
  // compared while the validity is still being decoded
  assign changed      = incoming_valid ? incoming_fields != target : target != CONFIG_IDLE;
  // col counts for open and close too, so the loop of a dynamic read stays
  // open from open to close only while row and col are held
  assign same_address = target[8:2] == active[8:2];
  assign target_idle  = target[11:9] == OP_IDLE;
  assign target_cut   = has_cut(target);
  assign active_cut   = has_cut(active);

  // sequencer
  // A new configuration turns off every sense, force and wordline line and
  // precharges every bitline on the edge that registers it. The worst move (one
  // opened row to another) takes four line steps, and starting on that edge
  // keeps it within four edges.
  always_comb begin
    active_step = active;
    phase_step  = phase;
    case (phase)
      PHASE_IDLE: begin
        active_step = target;
        if (target_idle)
          phase_step = PHASE_IDLE;
        else if (target_cut)
          phase_step = PHASE_CUT;
        else
          phase_step = PHASE_ON;
      end
      PHASE_CUT: begin
        if (target_cut && same_address) begin
          active_step = target;
          phase_step  = PHASE_ON;
        end else begin
          phase_step  = PHASE_IDLE;
        end
      end
      default: begin
        if (active != target)
          phase_step = active_cut ? PHASE_CUT : PHASE_IDLE;
      end
    endcase
  end

  assign phase_break = (phase == PHASE_ON) ? (active_cut ? PHASE_CUT : PHASE_IDLE) : phase;
  assign active_next = changed ? active : active_step;
  assign phase_next  = changed ? phase_break : phase_step;

  // both line sets are decoded from registers, and the late changed only selects one
  always_ff @(posedge cfg_clk or negedge rst_n) begin
    if (!rst_n) begin
      target <= CONFIG_IDLE;
      active <= CONFIG_IDLE;
      phase  <= PHASE_IDLE;
      lines  <= decode(CONFIG_IDLE, PHASE_IDLE, 1'b0);
    end else begin
      target <= incoming;
      active <= active_next;
      phase  <= phase_next;
      lines  <= changed ? decode(active, phase_break, 1'b0) : decode(active_step, phase_step, meter);
    end
  end

endmodule
