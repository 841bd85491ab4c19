// Blackbox view of the mulvref reference macro, for placing it in a digital flow.
(* blackbox *)
module mulvref (
    inout  wire vdd,
    inout  wire vss,
    input  wire pd,
    output wire vref
);
endmodule
