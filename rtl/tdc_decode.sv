// ------------------------------------------------------------------------------------------------
// tdc_decode.sv
// TDC samples to centred phase word in eighths
// ------------------------------------------------------------------------------------------------

module tdc_decode #(
  parameter int COUNT_DELAY    = 1,   // eighths from a ph0 rise to the counter change
  parameter int DIVIDER_SKEW   = 0    // sixteenths of an eighth added to the divider edge
) (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic [7:0]        s,
  input  logic [2:0]        cr,
  input  logic [2:0]        ch,
  input  logic [2:0]        cd,
  input  logic [55:0]       corrections,
  output logic              valid,
  output logic [2:0]        sample_code,
  output logic signed [9:0] d,
  output logic [9:0]        reference
);

  // ==============================================================================================
  // Bubble correction table
  // ==============================================================================================

  // Ones on taps code, code-1, code-2 and code-3 (mod 8)
  function automatic logic [7:0] run_pattern(input int code);
    logic [7:0] pattern;
    pattern = '0;
    for (int offset = 0; offset < 4; offset++) pattern[(code - offset + 8) % 8] = 1'b1;
    return pattern;
  endfunction

  function automatic int ones(input logic [7:0] bits);
    int count;
    count = 0;
    for (int index = 0; index < 8; index++) count += int'(bits[index]);
    return count;
  endfunction

  // Cost is twice the Hamming distance to a legal run, plus one when the candidate's leading
  // tap is not a 1-to-0 boundary. A run of three or five ones matches two candidates at
  // distance one, and the leading-edge term picks the same one at every rotation.
  // Entry s holds {valid, code}, evaluated at elaboration.
  function automatic logic [1023:0] correction_table();
    logic [1023:0] entries;
    logic [7:0]    word;
    int            cost;
    int            best_cost;
    logic [2:0]    best_code;
    entries = '0;
    for (int sample = 0; sample < 256; sample++) begin
      word      = 8'(sample);
      best_cost = 15;
      best_code = 0;
      for (int code = 0; code < 8; code++) begin
        cost = 2 * ones(word ^ run_pattern(code))
             + ((word[code] && !word[(code + 1) % 8]) ? 0 : 1);
        if (cost < best_cost) begin
          best_cost = cost;
          best_code = 3'(code);
        end
      end
      entries[4 * sample +: 4] = {best_cost <= 3, best_code};
    end
    return entries;
  endfunction

  localparam logic [1023:0] CORRECTION = correction_table();

  function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
    return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  // ==============================================================================================
  // Reference edge, decoded in the high half cycle
  // ==============================================================================================

  // s, cr and ch settle shortly after the rising edge and hold until the next one, so the
  // decode runs before the falling edge that registers it.
  logic [3:0] corrected;
  logic [2:0] phase_shifted;
  logic [2:0] count_reference;
  logic [2:0] count_half;
  logic [2:0] periods;

  assign corrected       = CORRECTION[4 * s +: 4];
  assign phase_shifted   = corrected[2:0] - 3'(COUNT_DELAY);
  assign count_reference = gray_to_binary(cr);
  assign count_half      = gray_to_binary(ch);

  // Read the copy near a counter change. Below two eighths the copy has not yet taken the count.
  always_comb begin
    case (phase_shifted)
      3'd2, 3'd3, 3'd4, 3'd5: periods = count_reference;
      3'd6, 3'd7:             periods = count_half;
      default:                periods = count_half + 3'd1;
    endcase
  end

  // ==============================================================================================
  // Capture on the falling edge
  // ==============================================================================================

  // The reset values are those of a clean run on taps 0 to 3 with both counts at zero.
  localparam logic [2:0] RESET_SHIFTED   = 3'(3 - COUNT_DELAY);
  localparam logic [2:0] RESET_PERIODS   = RESET_SHIFTED < 3'd2 ? 3'd1 : 3'd0;
  localparam logic [9:0] RESET_REFERENCE = {RESET_PERIODS, RESET_SHIFTED, 4'd0}
                                         + 10'(COUNT_DELAY * 16) + 10'd8;

  // The falling edge keeps the divider position less the reference edge, without the count,
  // so that d after it is a 3-bit add into the top bits instead of a 10-bit subtraction.
  localparam logic [9:0] DIVIDER_OFFSET = 10'({3'd4, 4'd0}) + 10'(DIVIDER_SKEW);

  // Divider offset less the reference edge's code part, in sixteenths of an eighth modulo 64
  // eighths, with the code's learnt correction. The code stands for its middle. Because the
  // corrections come from registers, only the code's select and a 3-bit subtraction of the
  // periods lie between the samples and the falling edge.
  logic [9:0] code_offset [8];
  logic [9:0] offset_selected;
  logic [9:0] offset_next;

  always_comb begin
    for (int c = 0; c < 8; c++)
      code_offset[c] = DIVIDER_OFFSET - 10'(16 * ((c - COUNT_DELAY + 8) % 8) + 16 * COUNT_DELAY + 8)
                     + {{3{corrections[7 * c + 6]}}, corrections[7 * c +: 7]};
  end

  assign offset_selected = code_offset[corrected[2:0]];
  assign offset_next     = {offset_selected[9:7] - periods, offset_selected[6:0]};

  logic [9:0] offset_sample;
  logic       valid_sample;
  logic [2:0] cd_sample;
  logic [2:0] code_sample;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      offset_sample <= DIVIDER_OFFSET - RESET_REFERENCE;
      valid_sample  <= 1'b1;
      cd_sample     <= '0;
      code_sample   <= 3'd3;
    end else begin
      offset_sample <= offset_next;
      valid_sample  <= corrected[3];
      cd_sample     <= cd;
      code_sample   <= corrected[2:0];
    end
  end

  // ==============================================================================================
  // Centred word
  // ==============================================================================================

  assign d           = offset_sample + {gray_to_binary(cd_sample), 7'd0};
  assign valid       = valid_sample;
  assign sample_code = code_sample;
  assign reference   = DIVIDER_OFFSET - offset_sample;

endmodule
