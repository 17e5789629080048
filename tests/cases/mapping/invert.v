module invert (
    input  wire a,
    output wire y
);
    assign y = ~a;
endmodule
