`timescale 1ps/1ps
// Join the tracking gains to the registered gains of the loop filter

// The tracking gains follow the register bus within the cycle, so they join the gains that the
// state selects in their own module, where synthesis keeps them at the end of the path.
(* keep_hierarchy *)
module gain_select (
    input  logic [56:0] constant_gains,
    input  logic        unboosted,
    input  logic        boosted,
    input  logic [37:0] tracking_unboosted,
    input  logic [37:0] tracking_boosted,
    output logic [56:0] gains
);

    // The gains are the proportional step after a late and after an early decision, then Ki;
    // tracking takes the same step after either
    assign gains = constant_gains
                 | ({57{unboosted}} & {tracking_unboosted[37:19], tracking_unboosted})
                 | ({57{boosted}} & {tracking_boosted[37:19], tracking_boosted});

endmodule
