// A module that ends without endmodule, for the lint test.
module garbled (
    input  wire A,
    output wire Y
);
    assign Y = ~A
