`timescale 1ns / 1ps

module sequencer_reset_tb;

  // every mix of clk and en held at 0, 1 or x through reset, with en at 0 or 1 after it
  localparam int CASES = 18;

  logic rst_n;
  logic [CASES-1:0] clk;
  logic [CASES-1:0] en;
  logic [CASES-1:0] sleep;
  logic [CASES-1:0] arm;
  int unknowns = 0;

  for (genvar i = 0; i < CASES; i++) begin : unit
    sequencer dut (
      .clk(clk[i]),
      .rst_n(rst_n),
      .en(en[i]),
      .sleep(sleep[i]),
      .arm(arm[i])
    );
  end

  function automatic logic level(input int choice);
    case (choice)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic hold_states();
    for (int i = 0; i < CASES; i++) begin
      clk[i] = level(i % 3);
      en[i] = level((i / 3) % 3);
    end
  endtask

  task automatic count_unknowns();
    for (int i = 0; i < CASES; i++) begin
      if ($isunknown(sleep[i])) unknowns++;
      if ($isunknown(arm[i])) unknowns++;
    end
  endtask

  task automatic run_clock(input int cycles);
    repeat (cycles) begin
      #5.0 clk = '0;
      #5.0 clk = '1;
    end
  endtask

  task automatic reset_cycle();
    rst_n = 1'b0;
    hold_states();
    #20.0;
    count_unknowns();

    run_clock(2);
    for (int i = 0; i < CASES; i++) en[i] = (i >= CASES / 2);
    #3.0 rst_n = 1'b1;
    run_clock(6);
    count_unknowns();
  endtask

  initial begin
    // power-up with every input unknown
    rst_n = 1'bx;
    clk = 'x;
    en = 'x;
    #5.0;
    reset_cycle();

    // again mid-run, asserted between clock edges
    run_clock(4);
    #2.0;
    reset_cycle();

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
