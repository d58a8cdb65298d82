// ----------------------------------------------------------------------------
// fb_counter.sv    Gray-coded fb edge counter
// ----------------------------------------------------------------------------
// The count runs freely in the fb domain and only its Gray register leaves
// it, so a sample taken in the reference domain is either the old or the new
// count. The reset is released while div32 holds fb still (div_rst resets
// high), so it needs no synchroniser of its own.
module fb_counter #(
    parameter int WIDTH = 18
) (
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count, next;

    assign next = count + 1'b1;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end

endmodule
