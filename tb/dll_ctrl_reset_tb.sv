// DLL controller reset test

`timescale 1ps/1ps

module dll_ctrl_reset_tb;
  import dll_ctrl_pkg::*;

  logic        ck_div;
  logic        rst_n;
  logic        sleep;
  logic [15:0] pd;
  logic [3:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic        reg_we;
  logic        reg_re;
  logic [4:0]  coarse;
  logic [31:0] fine;
  logic        line_en;
  logic        cal;
  logic        locked;
  logic [7:0]  reg_rdata;

  dll_ctrl dut (.*);

  // Every output bit in one vector
  logic [47:0] outputs;
  logic [47:0] unknown = '0;
  int          samples = 0;

  assign outputs = {coarse, fine, line_en, cal, locked, reg_rdata};

  // Note every output bit that is neither 0 nor 1
  // Bits are tested one at a time because reduction of a wide concatenation
  // misreads in Icarus 13.
  task automatic sample(input string when);
    int found = 0;
    samples++;
    for (int i = 0; i < 48; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown[i] = 1'b1;
        found++;
      end
    $display("  %s: %0d unknown output bits", when, found);
  endtask

  task automatic inputs_unknown();
    sleep     = 1'bx;
    pd        = 'x;
    reg_addr  = 'x;
    reg_wdata = 'x;
    reg_we    = 1'bx;
    reg_re    = 1'bx;
  endtask

  task automatic inputs_idle();
    sleep     = 1'b0;
    pd        = 16'h00ff;
    reg_addr  = ADDR_STATUS;
    reg_wdata = 8'h00;
    reg_we    = 1'b0;
    reg_re    = 1'b0;
  endtask

  // One ck_div cycle of 2 ns, rising edge first
  task automatic cycle(input int n = 1);
    repeat (n) begin
      #1000 ck_div = 1'b1;
      #1000 ck_div = 1'b0;
    end
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [7:0] data);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    cycle();
    reg_we   = 1'b0;
    reg_addr = ADDR_STATUS;
  endtask

  initial begin
    $display("DLL controller reset test");

    // Assert reset with every other input and the clock unknown
    ck_div = 1'bx;
    rst_n  = 1'bx;
    inputs_unknown();
    #1 rst_n = 1'b0;
    #1 sample("reset asserted, clock and inputs unknown");

    // Run the clock in reset with the inputs still unknown
    ck_div = 1'b0;
    for (int i = 0; i < 4; i++) begin
      cycle();
      sample($sformatf("reset cycle %0d, inputs unknown", i + 1));
    end

    // Release reset with known inputs
    inputs_idle();
    cycle();
    rst_n = 1'b1;
    for (int i = 0; i < 4; i++) begin
      cycle();
      sample($sformatf("cycle %0d after release", i + 1));
    end

    // Track from preset codes, then reset again with unknown inputs
    write_reg(ADDR_COARSE, 8'd9);
    write_reg(ADDR_FINE, 8'd10);
    write_reg(ADDR_CTRL, 8'h05);
    cycle(20);
    sample($sformatf("tracking at coarse %0d, %0d fine units", coarse, $countones(fine)));
    #500 rst_n = 1'b0;
    inputs_unknown();
    #1 sample("reset asserted while tracking, inputs unknown");
    cycle(3);
    sample("three cycles later");

    $display("  %0d samples", samples);
    $display("reset unknown outputs: %0d", $countones(unknown));
    $finish(0);
  end

endmodule
