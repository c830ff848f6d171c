// kontakt_gcd: OpenROAD-flow-scripts' gcd (read from $FLOW_HOME/designs/src/gcd/gcd.v, never copied
// here) in a thin wrapper that adds a constant block identifier output.
//
// block_id = 2'b01 gives the design one constant-1 and one constant-0 net: yosys' hilomap
// (TIEHI_CELL_AND_PORT / TIELO_CELL_AND_PORT, our tie-high and tie-low cells) drives block_id[0] from
// a tie-high and block_id[1] from a tie-low, so each tie cell of the library is used in the block.
// gcd itself has no constant net.
//
// u_spares: the spare cells (module kontakt_spares, written by signoff/block.py from the cell
// registry: one instance of each cell that declares SPARE, inputs tied off through our tie-low).
module kontakt_gcd (
  input  wire        clk,
  input  wire        reset,
  input  wire [31:0] req_msg,
  input  wire        req_val,
  output wire        req_rdy,
  output wire [15:0] resp_msg,
  output wire        resp_val,
  input  wire        resp_rdy,
  output wire [1:0]  block_id
);
  localparam [1:0] BLOCK_ID = 2'b01;

  gcd u_gcd (
    .clk(clk), .reset(reset),
    .req_msg(req_msg), .req_val(req_val), .req_rdy(req_rdy),
    .resp_msg(resp_msg), .resp_val(resp_val), .resp_rdy(resp_rdy)
  );

  kontakt_spares u_spares ();

  assign block_id = BLOCK_ID;
endmodule
