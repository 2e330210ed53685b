// Eggref bandgap reference, blackbox for a chip netlist
(* blackbox *)
module eggref (
    inout  wire VDD,
    inout  wire VSS,
    input  wire EN,
    input  wire TM,
    output wire VREF
);
endmodule
