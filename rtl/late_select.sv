`timescale 1ps/1ps
// Select between two precomputed values on a signal that arrives late in the cycle

// The detector decision is sampled on the falling edge, half a period before the rising edge
// that takes the state selected on it, and a register write arrives from the host late in the
// cycle. Keeping the select in its own module stops synthesis from moving such a signal into the
// arithmetic before it.
(* keep_hierarchy *)
module late_select #(
    parameter int WIDTH = 1
) (
    input  logic             select,
    input  logic [WIDTH-1:0] if_clear,
    input  logic [WIDTH-1:0] if_set,
    output logic [WIDTH-1:0] selected
);

    assign selected = select ? if_set : if_clear;

endmodule
