// Peak finder of the radar front end. Sixteen unsigned 12-bit samples are registered on the clock,
// a tree of 15 comparators finds the largest of them, and a priority encoder over the sixteen
// equality flags gives the lowest index that holds it, so ties go to the lower index. Peak and index
// are registered one clock after the samples, and rst_n clears every register at once.
module peakfind (
  input  wire        clk,
  input  wire        rst_n,
  input  wire [11:0] sample_0,
  input  wire [11:0] sample_1,
  input  wire [11:0] sample_2,
  input  wire [11:0] sample_3,
  input  wire [11:0] sample_4,
  input  wire [11:0] sample_5,
  input  wire [11:0] sample_6,
  input  wire [11:0] sample_7,
  input  wire [11:0] sample_8,
  input  wire [11:0] sample_9,
  input  wire [11:0] sample_10,
  input  wire [11:0] sample_11,
  input  wire [11:0] sample_12,
  input  wire [11:0] sample_13,
  input  wire [11:0] sample_14,
  input  wire [11:0] sample_15,
  output reg  [11:0] peak,
  output reg  [3:0]  index
);

  localparam WIDTH = 12;
  localparam COUNT = 16;

  wire [COUNT*WIDTH-1:0] samples = {sample_15, sample_14, sample_13, sample_12, sample_11, sample_10, sample_9, sample_8, sample_7, sample_6, sample_5, sample_4, sample_3, sample_2, sample_1, sample_0};
  reg  [COUNT*WIDTH-1:0] held;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      held <= {COUNT*WIDTH{1'b0}};
    else
      held <= samples;

  // comparator tree, leaves first
  wire [(2*COUNT-1)*WIDTH-1:0] node;
  assign node[COUNT*WIDTH-1:0] = held;

  genvar n;
  generate
    for (n = 0; n < COUNT - 1; n = n + 1) begin : tree
      wire [WIDTH-1:0] left  = node[(2*n)*WIDTH +: WIDTH];
      wire [WIDTH-1:0] right = node[(2*n+1)*WIDTH +: WIDTH];
      assign node[(COUNT+n)*WIDTH +: WIDTH] = (right > left) ? right : left;
    end
  endgenerate

  wire [WIDTH-1:0] largest = node[(2*COUNT-2)*WIDTH +: WIDTH];

  // equality flags and priority encoder
  wire [COUNT-1:0] equal;
  genvar k;
  generate
    for (k = 0; k < COUNT; k = k + 1) begin : flags
      assign equal[k] = held[k*WIDTH +: WIDTH] == largest;
    end
  endgenerate

  reg [3:0] first;
  integer i;
  always @* begin
    first = 4'd0;
    for (i = COUNT - 1; i >= 0; i = i - 1)
      if (equal[i])
        first = i[3:0];
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      peak  <= {WIDTH{1'b0}};
      index <= 4'd0;
    end else begin
      peak  <= largest;
      index <= first;
    end

endmodule
