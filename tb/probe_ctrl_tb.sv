`timescale 1ns / 1ps

module probe_ctrl_tb;

  logic        cfg_clk = 1'b0;
  logic        rst_n   = 1'b1;
  logic [3:0]  row     = '0;
  logic [2:0]  col     = '0;
  logic [2:0]  op      = '0;
  logic        half    = 1'b0;
  logic        din     = 1'b0;
  logic [86:0] lines;
  logic        twin_din;
  logic [86:0] twin_lines;

  probe_ctrl dut (
      .cfg_clk (cfg_clk),
      .rst_n   (rst_n),
      .row     (row),
      .col     (col),
      .op      (op),
      .half    (half),
      .din     (din),
      .lines   (lines)
  );

  // A second copy sees din only in write, where it is data. Outside write din is
  // the meter bit, so every line but spin must match the copy on every edge.
  assign twin_din = din & (op == 3'd1);

  probe_ctrl twin (
      .cfg_clk (cfg_clk),
      .rst_n   (rst_n),
      .row     (row),
      .col     (col),
      .op      (op),
      .half    (half),
      .din     (twin_din),
      .lines   (twin_lines)
  );

  always #50 cfg_clk = ~cfg_clk;

  // line positions
  function automatic int cut(input int r);  return 86 - 4 * r; endfunction
  function automatic int frc(input int r);  return 85 - 4 * r; endfunction
  function automatic int sns(input int r);  return 84 - 4 * r; endfunction
  function automatic int wl(input int r);   return 83 - 4 * r; endfunction
  function automatic int cfrc(input int c); return 51 - 6 * c; endfunction
  function automatic int csns(input int c); return 50 - 6 * c; endfunction
  function automatic int pbl(input int c);  return 49 - 6 * c; endfunction
  function automatic int pblb(input int c); return 48 - 6 * c; endfunction
  function automatic int wbl(input int c);  return 47 - 6 * c; endfunction
  function automatic int wblb(input int c); return 46 - 6 * c; endfunction
  localparam int PFRC = 3;
  localparam int HQ   = 2;
  localparam int HQB  = 1;
  localparam int SPIN = 0;

  logic [86:0] cut_mask;
  logic [86:0] act_mask;
  logic [86:0] wl_mask;
  logic [86:0] bit_mask;
  logic [86:0] idle_lines;

  // line groups
  initial begin
    cut_mask   = '0;
    act_mask   = '0;
    wl_mask    = '0;
    bit_mask   = '0;
    idle_lines = '0;
    for (int r = 0; r <= 8; r++) begin
      cut_mask[cut(r)] = 1'b1;
      act_mask[frc(r)] = 1'b1;
      act_mask[sns(r)] = 1'b1;
      if (r < 8) begin
        act_mask[wl(r)] = 1'b1;
        wl_mask[wl(r)]  = 1'b1;
      end
    end
    for (int c = 0; c < 8; c++) begin
      act_mask[cfrc(c)] = 1'b1;
      act_mask[csns(c)] = 1'b1;
      bit_mask[pbl(c)]  = 1'b1;
      bit_mask[pblb(c)] = 1'b1;
      bit_mask[wbl(c)]  = 1'b1;
      bit_mask[wblb(c)] = 1'b1;
      idle_lines[pbl(c)]  = 1'b1;
      idle_lines[pblb(c)] = 1'b1;
    end
    act_mask[PFRC] = 1'b1;
    act_mask[HQ]   = 1'b1;
    act_mask[HQB]  = 1'b1;
    act_mask[SPIN] = 1'b1;
  end

  // reference line table
  function automatic logic [86:0] expected(input int o, input int r, input int c, input logic h, input logic d);
    logic [86:0] e;
    logic snm;
    e   = idle_lines;
    snm = o >= 5;
    if (o == 0 || r > 8 || (r == 8 && !snm))
      return e;
    case (o)
      1: begin
        e[wl(r)]   = 1'b1;
        e[pbl(c)]  = 1'b0;
        e[pblb(c)] = 1'b0;
        e[wbl(c)]  = !d;
        e[wblb(c)] = d;
      end
      2, 4: e[cut(r)] = 1'b1;
      3: begin
        e[cut(r)]  = 1'b1;
        e[sns(r)]  = 1'b1;
        e[csns(c)] = 1'b1;
        e[HQ]      = 1'b1;
      end
      default: begin
        e[cut(r)]  = 1'b1;
        e[frc(r)]  = 1'b1;
        e[sns(r)]  = 1'b1;
        for (int k = 0; k < 8; k++)
          e[cfrc(k)] = 1'b1;
        e[csns(c)] = 1'b1;
        e[PFRC]    = 1'b1;
        e[HQ]      = !h;
        e[HQB]     = h;
        e[SPIN]    = d;
        if (o != 5) begin
          if (r < 8)
            e[wl(r)] = 1'b1;
          for (int k = 0; k < 8; k++)
            if (k != c) begin
              e[pbl(k)]  = 1'b0;
              e[pblb(k)] = 1'b0;
            end
          if (o == 7) begin
            e[pbl(c)] = 1'b0;
            e[wbl(c)] = 1'b1;
          end
        end
      end
    endcase
    return e;
  endfunction

  int failures       = 0;
  int reset_unknowns = 0;
  int edges          = 0;
  int meter_edges    = 0;
  logic [86:0] previous;
  int  last_row;
  int  last_col;

  function automatic int row_in_use(input logic [86:0] l);
    for (int r = 0; r <= 8; r++)
      if (l[cut(r)] || l[frc(r)] || l[sns(r)] || (r < 8 && l[wl(r)]))
        return r;
    return -1;
  endfunction

  function automatic int col_in_use(input logic [86:0] l);
    for (int c = 0; c < 8; c++)
      if (l[csns(c)] || l[wbl(c)] || l[wblb(c)])
        return c;
    return -1;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL t=%0t %s: op=%0d row=%0d col=%0d half=%0d din=%0d lines=%h",
               $time, what, op, row, col, half, din, lines);
  endtask

  // ordering rules across one edge
  task automatic check_edge();
    int r;
    int c;
    edges++;
    if ($isunknown(lines))
      fail("unknown line");
    if (((lines ^ twin_lines) & ~(87'd1 << SPIN)) != '0 || twin_lines[SPIN])
      fail("meter moved a line other than spin");
    if (lines[SPIN] && !(op >= 5 && row <= 8 && din))
      fail("pin TG on outside an SNM op with meter set");
    if ((previous & cut_mask) != (lines & cut_mask) && ((previous | lines) & act_mask) != '0)
      fail("cut moved with a sense, force or wordline line on");
    if ((~previous & lines & wl_mask) != '0 &&
        ((previous & wl_mask) != '0 || (previous & bit_mask) != idle_lines))
      fail("wordline on without a precharged, wordline-free edge before it");
    if (lines == idle_lines) begin
      last_row = -1;
      last_col = -1;
    end else begin
      r = row_in_use(lines);
      c = col_in_use(lines);
      if ((r >= 0 && last_row >= 0 && r != last_row) || (c >= 0 && last_col >= 0 && c != last_col))
        fail("address changed without the idle state");
      if (r >= 0)
        last_row = r;
      if (c >= 0)
        last_col = c;
    end
    previous = lines;
  endtask

  task automatic apply(input int o, input int r, input int c, input logic h, input logic d, input int hold);
    @(negedge cfg_clk);
    op   = o[2:0];
    row  = r[3:0];
    col  = c[2:0];
    half = h;
    din  = d;
    for (int k = 1; k <= hold; k++) begin
      @(posedge cfg_clk);
      #1;
      check_edge();
      if (k >= 4 && lines !== expected(o, r, c, h, d))
        fail($sformatf("not at the table after %0d edges", k));
    end
  endtask

  // flip meter alone from a settled SNM op: spin follows it on the first edge
  // and every other line stays where it was
  task automatic toggle_meter(input int hold);
    logic [86:0] settled;
    logic [86:0] want;
    @(negedge cfg_clk);
    settled = lines;
    if (op < 5 || settled !== expected(op, row, col, half, din))
      fail("meter step from an unsettled or non-SNM state");
    din  = !din;
    want = settled;
    want[SPIN] = din;
    for (int k = 1; k <= hold; k++) begin
      @(posedge cfg_clk);
      #1;
      check_edge();
      meter_edges++;
      if (lines[SPIN] !== din)
        fail($sformatf("spin does not follow meter after %0d edges", k));
      if ((lines ^ want) & ~(87'd1 << SPIN))
        fail($sformatf("meter step moved another line after %0d edges", k));
    end
  endtask

  integer seed = 20241;
  int o;
  int r;
  int c;
  int hold;

  initial begin
    #10 rst_n = 1'b0;
    #1;
    for (int k = 0; k < 87; k++)
      if ($isunknown(lines[k]))
        reset_unknowns++;
    if (lines !== idle_lines)
      fail("reset does not leave idle");
    previous = lines;
    last_row = -1;
    last_col = -1;
    #110 rst_n = 1'b1;

    // directed sequence
    apply(1, 2, 5, 0, 1, 4);
    apply(1, 2, 5, 0, 0, 4);
    apply(1, 2, 3, 0, 0, 4);
    apply(2, 2, 5, 0, 0, 4);
    apply(3, 2, 5, 0, 0, 4);
    apply(4, 2, 5, 0, 0, 4);
    apply(2, 2, 5, 0, 0, 4);
    apply(3, 2, 5, 1, 1, 4);
    apply(4, 2, 5, 0, 0, 4);
    apply(5, 2, 5, 0, 0, 4);
    apply(5, 2, 5, 1, 0, 4);
    apply(6, 2, 5, 1, 0, 4);
    apply(7, 2, 5, 1, 0, 4);
    apply(7, 2, 5, 1, 1, 4);
    apply(5, 6, 5, 1, 0, 4);
    apply(1, 6, 5, 0, 1, 4);
    apply(5, 8, 1, 0, 0, 4);
    apply(6, 8, 1, 1, 0, 4);
    apply(7, 8, 1, 0, 0, 4);
    apply(7, 7, 1, 0, 0, 4);
    apply(5, 12, 1, 0, 0, 4);
    apply(1, 8, 4, 0, 1, 4);
    apply(3, 8, 4, 0, 1, 4);
    apply(6, 15, 0, 0, 0, 4);
    apply(0, 3, 3, 1, 1, 4);

    // meter alone, both ways, in each SNM op on a cell row and the cal row
    for (int snm_op = 5; snm_op <= 7; snm_op++)
      for (int cal = 0; cal <= 1; cal++) begin
        apply(snm_op, cal ? 8 : 3, snm_op - 1, snm_op % 2, 0, 4);
        toggle_meter(4);
        toggle_meter(4);
        toggle_meter(1);
        toggle_meter(3);
      end

    // din at either level leaves the pin TG off in every other op
    for (int other_op = 0; other_op <= 4; other_op++)
      for (int d = 0; d <= 1; d++) begin
        apply(other_op, 2, 5, 0, d, 4);
        apply(other_op, 2, 5, 0, !d, 2);
        apply(other_op, 8, 5, 0, d, 4);
      end

    // meter set while the sequencer is still on its way
    apply(6, 5, 2, 1, 1, 1);
    apply(6, 5, 2, 1, 0, 1);
    apply(6, 5, 2, 1, 1, 4);
    apply(3, 5, 2, 0, 1, 4);

    // reset in the middle of an operation
    apply(6, 4, 2, 0, 1, 4);
    #20 rst_n = 1'b0;
    #1;
    if (lines !== idle_lines)
      fail("reset does not leave idle");
    previous = lines;
    last_row = -1;
    last_col = -1;
    #20 rst_n = 1'b1;

    // random operations, some cut short
    for (int n = 0; n < 2000; n++) begin
      o    = $unsigned($random(seed)) % 8;
      r    = ($unsigned($random(seed)) % 4 == 0) ? 8 + $unsigned($random(seed)) % 8 : $unsigned($random(seed)) % 8;
      c    = $unsigned($random(seed)) % 8;
      hold = ($unsigned($random(seed)) % 5 == 0) ? 1 + $unsigned($random(seed)) % 3 : 4 + $unsigned($random(seed)) % 2;
      apply(o, r, c, $unsigned($random(seed)) % 2, $unsigned($random(seed)) % 2, hold);
      if (o >= 5 && r <= 8 && hold >= 4 && $unsigned($random(seed)) % 3 == 0)
        toggle_meter(1 + $unsigned($random(seed)) % 4);
    end

    $display("edges = %0d", edges);
    $display("meter_edges = %0d", meter_edges);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

endmodule
