`timescale 1ns / 1ps

module igloo_drive_stub_tb;

    reg en;
    reg mode;
    integer failures = 0;
`ifdef USE_POWER_PINS
    reg supply;
    wire vdd = supply;
    wire vss = 1'b0;
`endif
    wire rf_in;
    wire rf_in_ret;
    wire rf_out;
    wire iref;

    igloo_drive dut (
`ifdef USE_POWER_PINS
        .vdd(vdd), .vss(vss),
`endif
        .rf_in(rf_in), .rf_in_ret(rf_in_ret), .rf_out(rf_out), .iref(iref), .en(en), .mode(mode)
    );

    task expect(input reg set_en, input reg set_mode, input [1:0] state);
        begin
            en = set_en;
            mode = set_mode;
            #1;
            if (dut.state !== state) begin
                $display("en=%b mode=%b gives state %b, not %b", en, mode, dut.state, state);
                failures = failures + 1;
            end
        end
    endtask

    initial begin
`ifdef USE_POWER_PINS
        supply = 1'b1;
`endif
        expect(1'b0, 1'b0, 2'd0);
        expect(1'b0, 1'b1, 2'd0);
        expect(1'b0, 1'bx, 2'd0);
        expect(1'b1, 1'b0, 2'd1);
        expect(1'b1, 1'b1, 2'd2);
        expect(1'b1, 1'bx, 2'bxx);
        expect(1'bx, 1'b1, 2'bxx);
`ifdef USE_POWER_PINS
        supply = 1'b0;
        expect(1'b1, 1'b1, 2'bxx);
`endif
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
