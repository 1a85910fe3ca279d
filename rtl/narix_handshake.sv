// Toggle handshake that carries one multi-bit word from one clock domain to another.
module narix_handshake #(
  parameter int               WIDTH         = 8,
  parameter logic [WIDTH-1:0] RESET         = '0,
  parameter bit               DATA_REGISTER = 1'b1  // 0: data is the source hold, read only with valid
) (
  // SOURCE SIDE
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic             send,                   // taken only while not busy
  input  logic [WIDTH-1:0] send_data,
  output logic             busy,
  output logic             request,

  // DESTINATION SIDE
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] data,
  output logic             valid,                  // one cycle, with the new data
  output logic             seen                    // request level last taken
);

  // SOURCE
  logic [WIDTH-1:0] hold;
  logic [1:0]       ack_pipe;

  assign busy = request != ack_pipe[1];

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      request  <= 1'b0;
      hold     <= RESET;
      ack_pipe <= 2'b00;
    end else begin
      ack_pipe <= {ack_pipe[0], seen};
      if (send && !busy) begin
        hold    <= send_data;
        request <= !request;
      end
    end

  // DESTINATION
  // hold is read here only after its request has passed two flops, so it is stable.
  logic [1:0] request_pipe;
  logic       arrived;

  assign arrived = request_pipe[1] != seen;

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      request_pipe <= 2'b00;
      seen         <= 1'b0;
    end else begin
      request_pipe <= {request_pipe[0], request};
      if (arrived)
        seen <= request_pipe[1];
    end

  if (DATA_REGISTER) begin : registered
    // The word register is clocked only at the edge of arrival.
    logic data_clk;

    narix_clock_gate data_gate (.clk(dst_clk), .enable(arrived), .gated_clk(data_clk));

    always_ff @(posedge dst_clk or negedge dst_rst_n)
      if (!dst_rst_n)
        valid <= 1'b0;
      else
        valid <= arrived;

    always_ff @(posedge data_clk or negedge dst_rst_n)
      if (!dst_rst_n)
        data <= RESET;
      else
        data <= hold;
  end else begin : direct
    // The receiver must take data at the edge that valid is high.
    assign data  = hold;
    assign valid = arrived;
  end

endmodule
