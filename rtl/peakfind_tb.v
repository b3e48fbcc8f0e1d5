// Testbench of peakfind: applies the vectors of +vectors=FILE and writes peak and index before and after every clock.
`timescale 1ns/10ps
module peakfind_tb;

  localparam LIMIT = 65536;

  reg clk = 1'b0;
  reg rst_n = 1'b1;
  reg [11:0] sample [0:15];
  wire [11:0] peak;
  wire [3:0] index;

  reg [195:0] vectors [0:LIMIT-1];
  reg [1023:0] vector_file, output_file;
  integer count, step, handle, k;

  peakfind dut (
    .clk(clk), .rst_n(rst_n),
    .sample_0(sample[0]), .sample_1(sample[1]), .sample_2(sample[2]), .sample_3(sample[3]),
    .sample_4(sample[4]), .sample_5(sample[5]), .sample_6(sample[6]), .sample_7(sample[7]),
    .sample_8(sample[8]), .sample_9(sample[9]), .sample_10(sample[10]), .sample_11(sample[11]),
    .sample_12(sample[12]), .sample_13(sample[13]), .sample_14(sample[14]), .sample_15(sample[15]),
    .peak(peak), .index(index)
  );

  // clock edges at 10, 30, 50 ns and so on
  always #10 clk = ~clk;

  initial begin
    if (!$value$plusargs("vectors=%s", vector_file) || !$value$plusargs("count=%d", count)
        || !$value$plusargs("output=%s", output_file)) begin
      $display("peakfind_tb: give +vectors=FILE +count=N +output=FILE");
      $finish_and_return(2);
    end
    if (count < 1 || count > LIMIT) begin
      $display("peakfind_tb: count %0d is outside 1 to %0d", count, LIMIT);
      $finish_and_return(2);
    end
    for (k = 0; k < count; k = k + 1)
      vectors[k] = {196{1'bx}};
    $readmemh(vector_file, vectors, 0, count - 1);
    handle = $fopen(output_file, "w");
    if (handle == 0) begin
      $display("peakfind_tb: cannot write %0s", output_file);
      $finish_and_return(2);
    end

    // Inputs change 8 ns before a rising edge. Outputs are read 4 ns later, which shows an
    // asynchronous reset before the edge, and again 8 ns after the edge.
    #2;
    for (step = 0; step < count; step = step + 1) begin
      if (^vectors[step] === 1'bx) begin
        $display("peakfind_tb: vector %0d is missing or not hex", step);
        $finish_and_return(2);
      end
      rst_n = vectors[step][192];
      for (k = 0; k < 16; k = k + 1)
        sample[k] = vectors[step][12*k +: 12];
      #4;
      $fwrite(handle, "%03h %01h ", peak, index);
      #12;
      $fwrite(handle, "%03h %01h\n", peak, index);
      #4;
    end
    $fclose(handle);
    $display("peakfind_tb: %0d vectors applied", count);
    $finish;
  end

endmodule
