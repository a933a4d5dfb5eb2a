// A module with an input that nothing reads, which -Wall warns of.
module unused (
    input  wire A,
    input  wire B,
    output wire Y
);
    assign Y = ~A;
endmodule
