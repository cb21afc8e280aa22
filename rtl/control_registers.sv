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
  logic        new_test_mode, control_allowed, tone_allowed, tone_write, digits_write, shift_write, amplitude_write;
  logic        override_write, refused, tone_index;
  logic [23:0] new_digits;
  logic [2:0]  new_shift;
  logic [14:0] new_amplitude;
  logic signed [24:0] new_b;

  // AMPLITUDE BOUND
  // Largest amplitude at which every b of a class runs without overflow in tone_gen, one row of 52 classes a
  // shift. The entries come from the bit-exact model of the generator (see the tone generator note). b of 2^13
  // and above is refused, because the same tone runs at half of b and one shift less with twice the headroom.
  localparam int B_CLASSES = 52;
  localparam logic [8*B_CLASSES*15-1:0] AMPLITUDE_LIMIT = {
    // shift 7, classes 51 down to 0
    15'd1215, 15'd1125, 15'd1065, 15'd1605, 15'd2151, 15'd2053, 15'd2438, 15'd2783, 15'd3374, 15'd3650, 15'd3887, 15'd4336, 15'd5127,
    15'd5472, 15'd5999, 15'd6586, 15'd7516, 15'd8019, 15'd8708, 15'd9658, 15'd10845, 15'd11608, 15'd12525, 15'd13862, 15'd14303, 15'd14298,
    15'd14293, 15'd14288, 15'd14284, 15'd14282, 15'd14280, 15'd14278, 15'd14276, 15'd14275, 15'd14272, 15'd14272, 15'd14270, 15'd14269, 15'd14269,
    15'd14269, 15'd14269, 15'd14268, 15'd14268, 15'd14211, 15'd14211, 15'd14211, 15'd14265, 15'd14265, 15'd14264, 15'd14264, 15'd14264, 15'd14264,
    // shift 6, classes 51 down to 0
    15'd1721, 15'd1594, 15'd1505, 15'd2275, 15'd3040, 15'd2905, 15'd3470, 15'd3912, 15'd4776, 15'd5170, 15'd5512, 15'd6143, 15'd7265,
    15'd7751, 15'd8435, 15'd9304, 15'd10617, 15'd11323, 15'd12272, 15'd13623, 15'd14402, 15'd14383, 15'd14365, 15'd14345, 15'd14337, 15'd14328,
    15'd14318, 15'd14307, 15'd14303, 15'd14298, 15'd14293, 15'd14288, 15'd14284, 15'd14282, 15'd14280, 15'd14278, 15'd14276, 15'd14275, 15'd14272,
    15'd14272, 15'd14270, 15'd14269, 15'd14269, 15'd14269, 15'd14268, 15'd14268, 15'd14211, 15'd14211, 15'd14265, 15'd14265, 15'd14265, 15'd14265,
    // shift 5, classes 51 down to 0
    15'd2439, 15'd2263, 15'd2135, 15'd3192, 15'd4120, 15'd3968, 15'd4864, 15'd5379, 15'd6755, 15'd7341, 15'd7805, 15'd8726, 15'd10226,
    15'd10936, 15'd11936, 15'd13119, 15'd14557, 15'd14588, 15'd14560, 15'd14591, 15'd14587, 15'd14499, 15'd14452, 15'd14419, 15'd14402, 15'd14383,
    15'd14365, 15'd14345, 15'd14337, 15'd14328, 15'd14318, 15'd14307, 15'd14303, 15'd14298, 15'd14293, 15'd14288, 15'd14284, 15'd14282, 15'd14280,
    15'd14278, 15'd14276, 15'd14275, 15'd14272, 15'd14272, 15'd14269, 15'd14269, 15'd14269, 15'd14269, 15'd14211, 15'd14211, 15'd14211, 15'd14211,
    // shift 4, classes 51 down to 0
    15'd2908, 15'd2893, 15'd2909, 15'd4438, 15'd5835, 15'd5472, 15'd6717, 15'd7616, 15'd9305, 15'd10046, 15'd10760, 15'd12160, 15'd14102,
    15'd14621, 15'd14591, 15'd14580, 15'd14590, 15'd14606, 15'd14580, 15'd14589, 15'd14588, 15'd14588, 15'd14560, 15'd14606, 15'd14600, 15'd14499,
    15'd14452, 15'd14419, 15'd14402, 15'd14383, 15'd14365, 15'd14345, 15'd14337, 15'd14328, 15'd14318, 15'd14307, 15'd14303, 15'd14298, 15'd14293,
    15'd14288, 15'd14284, 15'd14282, 15'd14280, 15'd14278, 15'd14275, 15'd14275, 15'd14272, 15'd14272, 15'd14269, 15'd14269, 15'd14269, 15'd14269,
    // shift 3, classes 51 down to 0
    15'd4138, 15'd3947, 15'd3857, 15'd5807, 15'd7764, 15'd7544, 15'd8970, 15'd10314, 15'd12496, 15'd13127, 15'd13601, 15'd14341, 15'd14582,
    15'd14643, 15'd14583, 15'd14633, 15'd14654, 15'd14636, 15'd14609, 15'd14591, 15'd14606, 15'd14591, 15'd14582, 15'd14589, 15'd14591, 15'd14591,
    15'd14560, 15'd14606, 15'd14622, 15'd14499, 15'd14452, 15'd14419, 15'd14402, 15'd14383, 15'd14365, 15'd14345, 15'd14337, 15'd14328, 15'd14318,
    15'd14307, 15'd14303, 15'd14298, 15'd14293, 15'd14288, 15'd14282, 15'd14282, 15'd14278, 15'd14278, 15'd14272, 15'd14272, 15'd14272, 15'd14272,
    // shift 2, classes 51 down to 0
    15'd5491, 15'd5078, 15'd4850, 15'd7419, 15'd9402, 15'd9133, 15'd10889, 15'd11842, 15'd12707, 15'd13140, 15'd13382, 15'd13652, 15'd13889,
    15'd14117, 15'd14247, 15'd14363, 15'd14580, 15'd14643, 15'd14583, 15'd14664, 15'd14703, 15'd14621, 15'd14579, 15'd14577, 15'd14620, 15'd14579,
    15'd14603, 15'd14575, 15'd14588, 15'd14591, 15'd14560, 15'd14606, 15'd14622, 15'd14618, 15'd14452, 15'd14419, 15'd14402, 15'd14383, 15'd14365,
    15'd14345, 15'd14337, 15'd14328, 15'd14318, 15'd14307, 15'd14298, 15'd14298, 15'd14288, 15'd14288, 15'd14278, 15'd14278, 15'd14278, 15'd14278,
    // shift 1, classes 51 down to 0
    15'd6357, 15'd6096, 15'd5909, 15'd8412, 15'd8378, 15'd9198, 15'd10089, 15'd9845, 15'd11623, 15'd11295, 15'd12144, 15'd12565, 15'd12707,
    15'd13172, 15'd13369, 15'd13719, 15'd13861, 15'd14117, 15'd14181, 15'd14350, 15'd14585, 15'd14682, 15'd14736, 15'd14828, 15'd14725, 15'd14682,
    15'd14590, 15'd14577, 15'd14620, 15'd14579, 15'd14582, 15'd14575, 15'd14608, 15'd14604, 15'd14560, 15'd14606, 15'd14636, 15'd14618, 15'd14452,
    15'd14419, 15'd14402, 15'd14383, 15'd14365, 15'd14345, 15'd14328, 15'd14328, 15'd14307, 15'd14307, 15'd14288, 15'd14288, 15'd14288, 15'd14288,
    // shift 0, classes 51 down to 0
    15'd3889, 15'd3693, 15'd3892, 15'd5837, 15'd6357, 15'd6194, 15'd7392, 15'd8412, 15'd8419, 15'd9199, 15'd10467, 15'd9952, 15'd11623,
    15'd11488, 15'd12151, 15'd12153, 15'd12785, 15'd13172, 15'd13380, 15'd13657, 15'd13861, 15'd14111, 15'd14239, 15'd14350, 15'd14605, 15'd14643,
    15'd14583, 15'd14664, 15'd14725, 15'd14682, 15'd14591, 15'd14593, 15'd14620, 15'd14579, 15'd14643, 15'd14575, 15'd14608, 15'd14604, 15'd14560,
    15'd14606, 15'd14636, 15'd14618, 15'd14452, 15'd14419, 15'd14383, 15'd14383, 15'd14345, 15'd14345, 15'd14307, 15'd14307, 15'd14307, 15'd14307
  };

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

  // class of b < 2^13: its leading one and the two bits below it
  function automatic logic [5:0] b_class(input logic [12:0] b);
    logic [5:0] index;
    index = '0;
    for (int i = 0; i < 13; i++) begin
      if (b[i]) index = {4'(i), 2'({b, 2'b00} >> i)};
    end
    return index;
  endfunction

  function automatic logic [14:0] amplitude_limit(input logic [12:0] b, input logic [2:0] shift);
    return AMPLITUDE_LIMIT[15 * (B_CLASSES * int'(shift) + int'(b_class(b))) +: 15];
  endfunction

  // WRITE CHECKS
  assign new_n = reg_write_data[4:0];
  assign new_test_mode = reg_write_data[5];
  assign control_allowed = new_test_mode ? new_n == 5'd16 : new_n >= 5'd11 && new_n <= 5'd16;

  // A tone word is checked with the other two registers of its tone as they stand, so b, shift and amplitude
  // together always fit the generator's 15-bit words and its attenuator.
  assign digits_write = reg_address == TONE0_B || reg_address == TONE1_B;
  assign shift_write = reg_address == TONE0_SHIFT || reg_address == TONE1_SHIFT;
  assign amplitude_write = reg_address == TONE0_AMPLITUDE || reg_address == TONE1_AMPLITUDE;
  assign tone_write = digits_write || shift_write || amplitude_write;
  assign tone_index = reg_address >= TONE1_B;
  assign new_digits = digits_write ? {digits[tone_index][23:16], reg_write_data} :
                      shift_write  ? {reg_write_data[7:0], digits[tone_index][15:0]} :
                                     digits[tone_index];
  assign new_shift = shift_write ? reg_write_data[10:8] : digit_shift[tone_index];
  assign new_amplitude = amplitude_write ? reg_write_data[14:0] : tone_amplitude[tone_index];
  assign new_b = 25'(coefficient_value(new_digits));
  assign tone_allowed = new_b > 0 && new_b < 25'sd8192 && new_amplitude <= amplitude_limit(new_b[12:0], new_shift);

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
          TONE0_AMPLITUDE, TONE1_AMPLITUDE: tone_amplitude[tone_index] <= new_amplitude;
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
