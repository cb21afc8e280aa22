// Stand-in for altone_logic with every output reset, or one left unknown by a define.
module altone_logic (
  input  logic        ref_clk, fb_clk, clk4, reset, cmp, reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic        start, cal,
  output logic [1:0]  kv,
  output logic [3:0]  band, icp,
  output logic [1:0]  hr,
  output logic [4:0]  p,
  output logic [3:0]  code_up, code_dn,
  output logic        cmpclk, swap, lock, ready, loss_of_lock, cal_fail, dcc_fail, reg_error
);

  always_ff @(posedge ref_clk or posedge reset) begin
    if (reset) begin
      {reg_read_data, start, cal, kv, icp, hr, p, code_up, code_dn, cmpclk, swap} <= '0;
      {lock, ready, loss_of_lock, cal_fail, dcc_fail, reg_error} <= '0;
`ifndef BAND_NOT_RESET
      band <= '0;
`endif
    end else begin
      cmpclk <= !cmpclk;
`ifdef SWAP_FROM_CMP
      swap <= cmp;
`endif
    end
  end

endmodule
