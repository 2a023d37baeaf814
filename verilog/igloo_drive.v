// The analog pins carry no logic value. en and mode are static CMOS inputs whose decode is given
// as state, so that a digital bench can check what the IP is set to do.
`default_nettype none

module igloo_drive (
`ifdef USE_POWER_PINS
    inout wire vdd,
    inout wire vss,
`endif
    inout wire rf_in,
    inout wire rf_in_ret,
    inout wire rf_out,
    inout wire iref,
    input wire en,
    input wire mode
);

    localparam [1:0] DISABLED = 2'd0;
    localparam [1:0] LOW_POWER = 2'd1;
    localparam [1:0] HIGH_POWER = 2'd2;

    wire powered;
`ifdef USE_POWER_PINS
    assign powered = (vdd === 1'b1) && (vss === 1'b0);
`else
    assign powered = 1'b1;
`endif

    // state decode
    wire [1:0] state = !powered ? 2'bxx
                     : en === 1'b0 ? DISABLED
                     : en !== 1'b1 ? 2'bxx
                     : mode === 1'b1 ? HIGH_POWER
                     : mode === 1'b0 ? LOW_POWER
                     : 2'bxx;

endmodule

`default_nettype wire
