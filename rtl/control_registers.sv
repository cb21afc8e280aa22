// Register block on ref_clk, with writes that would break the running loop refused.
module control_registers (
  input  logic              clock,
  input  logic              reset,
  input  logic              reg_write,
  input  logic [3:0]        reg_address,
  input  logic [15:0]       reg_write_data,
  output logic [15:0]       reg_read_data,

  // CONTROL AND OVERRIDE
  output logic [4:0]        n,
  output logic              test_mode,
  output logic              tone_select,
  output logic              band_override,
  output logic              icp_override,
  output logic              hr_override,
  output logic [3:0]        override_band,
  output logic [3:0]        override_icp,
  output logic [1:0]        override_hr,
  output logic              n_changed,

  // SELECTED TONE
  output logic [23:0]       coefficient,
  output logic [2:0]        coefficient_shift,
  output logic [3:0]        mash_shift,
  output logic [14:0]       amplitude,

  // STATUS
  input  logic              loop_closed,
  input  logic              lock,
  input  logic              lock_lost,
  input  logic              cal_fail,
  input  logic              dcc_fail,
  input  logic              ready,
  input  logic [3:0]        band,
  input  logic [3:0]        icp,
  input  logic [1:0]        hr,
  input  logic signed [12:0] difference,
  input  logic signed [4:0] trim_applied,
  input  logic signed [4:0] trim_direct,
  input  logic signed [4:0] trim_swapped,
  output logic              loss_of_lock,
  output logic              reg_error
);

  localparam logic [3:0] CONTROL = 4'h0, OVERRIDE = 4'h1, TONE0_B = 4'h2, TONE0_SHIFT = 4'h3,
                         TONE0_AMPLITUDE = 4'h4, TONE1_B = 4'h5, TONE1_SHIFT = 4'h6,
                         TONE1_AMPLITUDE = 4'h7, STATUS = 4'h8, CAL_COUNT = 4'h9, TRIM = 4'hA,
                         CLEAR = 4'hB;

  // 1 MHz and 20 MHz settings
  localparam logic [23:0] TONE0_DIGITS = 24'hc63d68, TONE1_DIGITS = 24'h938eac;

  logic [15:0] control, override;
  logic [23:0] digits [2];
  logic [2:0]  digit_shift [2];
  logic [3:0]  tone_mash_shift [2];
  logic [14:0] tone_amplitude [2];
  logic [4:0]  new_n;
  logic        new_test_mode, control_allowed, tone_allowed, tone_write, digits_write, override_write, refused;
  logic        tone_index;
  logic [23:0] new_digits;
  logic [2:0]  new_shift;
  logic signed [24:0] new_b;

  // b from four signed digits, six bits each: enable, negative, position<3:0>
  function automatic logic signed [19:0] coefficient_value(input logic [23:0] word);
    logic signed [19:0] b;
    b = '0;
    for (int i = 0; i < 4; i++) begin
      if (word[6*i+5]) begin
        if (word[6*i+4]) b = b - (20'sd1 <<< word[6*i +: 4]);
        else             b = b + (20'sd1 <<< word[6*i +: 4]);
      end
    end
    return b;
  endfunction

  // WRITE CHECKS
  // The oscillator needs 0 < ab < 4 with ab = b 2^-shift / 2^14, so b must lie below 2^(16 + shift).
  assign new_n = reg_write_data[4:0];
  assign new_test_mode = reg_write_data[5];
  assign control_allowed = new_test_mode ? new_n == 5'd16 : new_n >= 5'd11 && new_n <= 5'd16;

  assign digits_write = reg_address == TONE0_B || reg_address == TONE1_B;
  assign tone_write = digits_write || reg_address == TONE0_SHIFT || reg_address == TONE1_SHIFT;
  assign tone_index = reg_address >= TONE1_B;
  assign new_digits = digits_write ?
                      {digits[tone_index][23:16], reg_write_data} :
                      {reg_write_data[7:0], digits[tone_index][15:0]};
  assign new_shift = digits_write ? digit_shift[tone_index] : reg_write_data[10:8];
  assign new_b = 25'(coefficient_value(new_digits));
  assign tone_allowed = new_b > 0 && new_b < (25'sd1 <<< (5'd16 + 5'(new_shift)));

  // Overrides stay as they are while the loop is closed in mission mode, because a new band, header step or
  // pump current would move the running loop without a restart.
  assign override_write = reg_address == OVERRIDE || (reg_address == CONTROL && reg_write_data[9:7] != control[9:7]);

  assign refused = reg_write && ((reg_address == CONTROL && !control_allowed) || (tone_write && !tone_allowed) ||
                                 (override_write && loop_closed && !test_mode));

  // REGISTERS
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      control <= 16'h0010;
      override <= 16'h0230;
      digits[0] <= TONE0_DIGITS;
      digits[1] <= TONE1_DIGITS;
      digit_shift[0] <= 3'd5;
      digit_shift[1] <= 3'd0;
      tone_mash_shift[0] <= 4'd5;
      tone_mash_shift[1] <= 4'd0;
      tone_amplitude[0] <= 15'd10000;
      tone_amplitude[1] <= 15'd7000;
      n_changed <= 1'b0;
      loss_of_lock <= 1'b0;
      reg_error <= 1'b0;
    end else begin
      n_changed <= 1'b0;

      if (reg_write && !refused) begin
        case (reg_address)
          CONTROL: begin
            control <= {6'd0, reg_write_data[9:0]};
            n_changed <= new_n != control[4:0];
          end
          OVERRIDE: override <= {6'd0, reg_write_data[9:0]};
          TONE0_B, TONE1_B: digits[tone_index] <= new_digits;
          TONE0_SHIFT, TONE1_SHIFT: begin
            digits[tone_index] <= new_digits;
            digit_shift[tone_index] <= new_shift;
            tone_mash_shift[tone_index] <= reg_write_data[14:11];
          end
          TONE0_AMPLITUDE: tone_amplitude[0] <= reg_write_data[14:0];
          TONE1_AMPLITUDE: tone_amplitude[1] <= reg_write_data[14:0];
          default: ;
        endcase
      end

      // STICKY FLAGS
      // A flag raised in the same cycle as its clear stays set.
      if (lock_lost) loss_of_lock <= 1'b1;
      else if (reg_write && reg_address == CLEAR && reg_write_data[1]) loss_of_lock <= 1'b0;

      if (refused) reg_error <= 1'b1;
      else if (reg_write && reg_address == CLEAR && reg_write_data[5]) reg_error <= 1'b0;
    end
  end

  assign n = control[4:0];
  assign test_mode = control[5];
  assign tone_select = control[6];
  assign band_override = control[7];
  assign icp_override = control[8];
  assign hr_override = control[9];
  assign override_band = override[3:0];
  assign override_icp = override[7:4];
  assign override_hr = override[9:8];

  assign coefficient = digits[tone_select];
  assign coefficient_shift = digit_shift[tone_select];
  assign mash_shift = tone_mash_shift[tone_select];
  assign amplitude = tone_amplitude[tone_select];

  // READ
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      reg_read_data <= '0;
    end else begin
      case (reg_address)
        CONTROL:         reg_read_data <= control;
        OVERRIDE:        reg_read_data <= override;
        TONE0_B:         reg_read_data <= digits[0][15:0];
        TONE0_SHIFT:     reg_read_data <= {1'b0, tone_mash_shift[0], digit_shift[0], digits[0][23:16]};
        TONE0_AMPLITUDE: reg_read_data <= {1'b0, tone_amplitude[0]};
        TONE1_B:         reg_read_data <= digits[1][15:0];
        TONE1_SHIFT:     reg_read_data <= {1'b0, tone_mash_shift[1], digit_shift[1], digits[1][23:16]};
        TONE1_AMPLITUDE: reg_read_data <= {1'b0, tone_amplitude[1]};
        STATUS:          reg_read_data <= {hr, icp, band, reg_error, ready, dcc_fail, cal_fail, loss_of_lock, lock};
        CAL_COUNT:       reg_read_data <= 16'(difference);
        TRIM:            reg_read_data <= {1'b0, trim_swapped, trim_direct, trim_applied};
        default:         reg_read_data <= '0;
      endcase
    end
  end

endmodule
