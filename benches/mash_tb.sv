// ------------------------------------------------------------------------------------------------
// mash_tb.sv
// Stimulus-file testbench for ncmash
// ------------------------------------------------------------------------------------------------

module mash_tb;

  localparam int WORD_BITS = 28;

  logic              clk       = 1'b0;
  logic              rst_n     = 1'b1;
  logic              enable    = 1'b0;
  logic              dither_en = 1'b0;
  logic [23:0]       x         = '0;
  logic signed [3:0] y;
  logic [23:0]       x_applied;

  ncmash dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .dither_en (dither_en),
    .x         (x),
    .y         (y),
    .x_applied (x_applied)
  );

  // ==============================================================================================
  // Stimulus and capture
  // ==============================================================================================

  // Each stimulus line is: cycles, word (hex, 4.24), enable, dither_en, reset (active high).
  // One output line is written per cycle, 2 ns after the rising edge.

  string       stimulus_path;
  string       output_path;
  integer      stimulus_file;
  integer      output_file;
  integer      fields;
  integer      line_number;
  longint      cycles_total;
  logic [63:0] cycles;
  logic [63:0] word;
  logic [63:0] enable_field;
  logic [63:0] dither_field;
  logic [63:0] reset_field;

  task automatic reject(input string reason);
    $display("STIMULUS ERROR line %0d: %s", line_number, reason);
    $fatal(1);
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path)) begin
      $display("STIMULUS ERROR line 0: no +stimulus= argument");
      $fatal(1);
    end
    if (!$value$plusargs("output=%s", output_path)) begin
      $display("STIMULUS ERROR line 0: no +output= argument");
      $fatal(1);
    end
    stimulus_file = $fopen(stimulus_path, "r");
    if (stimulus_file == 0) begin
      $display("STIMULUS ERROR line 0: cannot open %s", stimulus_path);
      $fatal(1);
    end
    output_file = $fopen(output_path, "w");

    // Reset pulse ahead of the first edge
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    #3;

    line_number  = 0;
    cycles_total = 0;
    while (!$feof(stimulus_file)) begin
      fields = $fscanf(stimulus_file, " %d %h %d %d %d ", cycles, word, enable_field,
                       dither_field, reset_field);
      line_number++;
      if (fields == -1) break;

      // Line checks
      if (fields != 5) reject("expected 5 fields");
      if ($isunknown({cycles, word, enable_field, dither_field, reset_field}))
        reject("field is not a number");
      if (word >> WORD_BITS != 0) reject("word wider than 28 bits");
      if (cycles == 0) reject("zero cycles");
      if (enable_field > 1 || dither_field > 1 || reset_field > 1) reject("flag not 0 or 1");

      // Cycles of this line
      enable    = enable_field[0];
      dither_en = dither_field[0];
      x         = word[23:0];
      rst_n     = !reset_field[0];
      repeat (cycles) begin
        #5 clk = 1'b1;
        #2 $fwrite(output_file, "%0d %h\n", y, x_applied);
        #3 clk = 1'b0;
      end
      cycles_total += cycles;
    end

    $fwrite(output_file, "done %0d\n", cycles_total);
    $fclose(output_file);
    $finish;
  end

endmodule
