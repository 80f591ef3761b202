// Two outputs clamped by a sleep signal: y0 low and y1 high while sleep is asserted.
module clamp (
    input  wire a,
    input  wire b,
    input  wire sleep,
    output wire y0,
    output wire y1
);
    assign y0 = a & ~sleep;
    assign y1 = b | sleep;
endmodule
