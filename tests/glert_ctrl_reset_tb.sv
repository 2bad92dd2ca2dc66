`timescale 1ns / 1ps

module glert_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       rep = 1'bx;
    logic       cal;
    logic       ready;
    logic       calfail;
    logic [3:0] code;
    int         unknown_outputs = 0;

    glert_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .rep    (rep),
        .cal    (cal),
        .ready  (ready),
        .calfail(calfail),
        .code   (code)
    );

    always #5 clk = ~clk;

    // outputs are checked just before every rising edge once reset has been applied
    task automatic check_outputs();
        if ((^{cal, ready, calfail, code}) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t: cal=%b ready=%b calfail=%b code=%b", $time, cal, ready, calfail, code);
        end
    endtask

    initial begin
        // power-up: rst_n unknown, then asserted with the clock running and rep still unknown
        #0.5 rst_n = 1'b0;
        #0.5;
        check_outputs();
        repeat (3) @(negedge clk) check_outputs();

        // Release 0.2 ns after a rising edge. rep stays unknown over the three edges that follow, because the
        // controller first samples it at the fourth.
        @(posedge clk);
        #0.2 rst_n = 1'b1;
        repeat (4) @(negedge clk) check_outputs();
        rep = 1'b1;
        repeat (16) @(negedge clk) check_outputs();

        // a second reset between edges
        #2 rst_n = 1'b0;
        #1 check_outputs();
        @(negedge clk) check_outputs();

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
