// The logic from reset, with every input that reset leaves undefined held at X.
`timescale 1ps / 1ps

module reset_tb;

  localparam int PERIOD = 3334;
  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES = 100;  // inside the 150-cycle precharge

  // Only ref_clk runs. fb_clk and clk4 give no edge and sit at an undefined level throughout, as from a
  // divider that has not yet started; in the product start falls when the reset synchroniser releases.
  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'bx;
  logic        clk4 = 1'bx;
  logic        reset;
  logic        cmp = 1'bx;
  logic        reg_write = 1'bx;
  logic [3:0]  reg_address = 'x;
  logic [15:0] reg_write_data = 'x;
  logic [15:0] reg_read_data;
  logic        start, cal;
  logic [1:0]  kv;
  logic [3:0]  band, icp;
  logic [1:0]  hr;
  logic [4:0]  p;
  logic [3:0]  code_up, code_dn;
  logic        cmpclk, swap, lock, ready, loss_of_lock, cal_fail, dcc_fail, reg_error;

  localparam int OUTPUTS = 18;
  bit [OUTPUTS-1:0] unknown = '0;
  int output_index;

  altone_logic dut (.*);

  always #(PERIOD / 2) ref_clk = !ref_clk;

  // Icarus 13 misreads $isunknown on some vectors, so the XOR reduction is used.
  task automatic check(input string name, input logic value, input string phase);
    if (value === 1'bx) begin
      $display("unknown %s %s at %0t ps", name, phase, $time);
      unknown[output_index] = 1'b1;
    end
    output_index++;
  endtask

  task automatic check_outputs(input string phase);
    output_index = 0;
    check("reg_read_data", ^reg_read_data, phase);
    check("start", ^start, phase);
    check("cal", ^cal, phase);
    check("kv", ^kv, phase);
    check("band", ^band, phase);
    check("icp", ^icp, phase);
    check("hr", ^hr, phase);
    check("p", ^p, phase);
    check("code_up", ^code_up, phase);
    check("code_dn", ^code_dn, phase);
    check("cmpclk", ^cmpclk, phase);
    check("swap", ^swap, phase);
    check("lock", ^lock, phase);
    check("ready", ^ready, phase);
    check("loss_of_lock", ^loss_of_lock, phase);
    check("cal_fail", ^cal_fail, phase);
    check("dcc_fail", ^dcc_fail, phase);
    check("reg_error", ^reg_error, phase);
  endtask

  initial begin
    // IN RESET, EVERY OTHER INPUT UNDEFINED
    #(PERIOD / 4) reset = 1'b1;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    #(PERIOD / 4) check_outputs("in reset");

    // RELEASED, REGISTER PORT IDLE
    // The register port is idle after reset, while cmp stays undefined until the comparator's first clock.
    @(negedge ref_clk);
    reg_write = 1'b0;
    reg_address = 4'h8;
    reset = 1'b0;
    repeat (RUN_CYCLES) begin
      @(posedge ref_clk);
      #(PERIOD / 4) check_outputs("after reset");
    end

    $display("checked %0d outputs over %0d cycles", OUTPUTS, RUN_CYCLES);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
