`timescale 1ns/1ps
module verilog_latch_tb;
  reg D, GATE;
  wire Q;
  integer changes;
  realtime start, changed_at;

  dimpl_latdice_1 dut (.Q(Q), .D(D), .GATE(GATE));

  always @(Q) begin
    changes = changes + 1;
    changed_at = $realtime;
  end

  task begin_step;
    begin
      changes = 0;
      start = $realtime;
      changed_at = start;
    end
  endtask

  // one line a step with Q at its end, the Q changes in it and the time to the last one in ns
  task report(input [8*16:1] name);
    $display("check %0s q=%b changes=%0d after=%.4f", name, Q, changes, changed_at - start);
  endtask

  initial begin
    changes = 0;
    D = 0;
    GATE = 1;
    #10;

    // transparent
    begin_step;
    D = 1;
    #10 report("d_rise");
    begin_step;
    D = 0;
    #10 report("d_fall");

    // holding
    GATE = 0;
    #10;
    begin_step;
    D = 1;
    #10 D = 0;
    #10 D = 1;
    #10 report("hold");

    // opening on a new D
    begin_step;
    GATE = 1;
    #10 report("gate_rise");
    GATE = 0;
    #10 D = 0;
    #10;
    begin_step;
    GATE = 1;
    #10 report("gate_fall");

    // notifier
    // It changes from any value, x included, as a fired timing check changes it.
    GATE = 0;
    #10;
    begin_step;
    dut.notifier = (dut.notifier === 1'b0);
    #10 report("notifier");

    // setup violation
    // D rises SETUP_OFFSET ns before GATE closes, in the middle of the setup and hold window.
    GATE = 1;
    #10;
    begin_step;
    #(10 - `SETUP_OFFSET) D = 1;
    #(`SETUP_OFFSET) GATE = 0;
    #10 report("setup");

    $display("done");
    $finish;
  end
endmodule
