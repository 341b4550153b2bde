// A registered AND4 of ordinary logic beside one static kolm cell, which is
// the only kolm instance that synthesis may keep. An AND4 has the function
// of every domino cell.
module synth_and4 (
    input            clk,
    input      [6:0] in,
    output reg       wide,
    output reg       narrow
);
    reg [6:0] launch;
    always @(posedge clk)
        launch <= in;

    wire x;
    kolm__and3_static_1 kept (.A(launch[4]), .B(launch[5]), .C(launch[6]), .X(x));

    always @(posedge clk) begin
        wide <= &launch[3:0];
        narrow <= x;
    end
endmodule
