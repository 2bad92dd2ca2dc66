`timescale 1ns / 1fs

module access_tb;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    logic [15:0] dout;
    logic        rst_n = 1'b0;
    logic        ready;
    logic        calfail;
    real         vdd;
    real         ibias;
    real         edge_time;
    real         fall_time;
    real         use_vdd;
    real         use_temp;
    int          cycles = 0;

    glert_macro_model model (
        .CLK    (clk),
        .CE     (ce),
        .WE     (we),
        .ADDR   (addr),
        .DIN    (din),
        .DOUT   (dout),
        .RST_N  (rst_n),
        .READY  (ready),
        .CALFAIL(calfail),
        .VDD    (vdd),
        .IBIAS  (ibias)
    );

    always #5 clk = ~clk;

    // CAL holds for both cycles of a trial, so every code is read twice in a row
    int last_trial = -1;
    always @(model.trial_done)
        if (model.launch_code != last_trial) begin
            $display("trial %0d %.1f", model.launch_code, model.replica_margin * 1e12);
            last_trial = model.launch_code;
        end

    // inputs change 0.2 ns after the rising edge, as on the transistor benches
    task automatic access(input logic write, input logic [3:0] row, input logic [15:0] data);
        @(posedge clk);
        #0.2;
        ce = 1'b1;
        we = write;
        addr = row;
        din = data;
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
        if (!$value$plusargs("ibias=%f", ibias)) ibias = 10e-6;

        // reset released 0.2 ns after the second edge
        repeat (2) @(posedge clk);
        #0.2 rst_n = 1'b1;
        while (!ready && cycles < 40) begin
            @(posedge clk);
            cycles++;
        end
        if (!ready) $fatal(1, "access_tb: READY never rose");

        // supply and temperature may move after calibration, as they may in use
        if ($value$plusargs("use_vdd=%f", use_vdd)) vdd = use_vdd;
        if ($value$plusargs("use_temp=%f", use_temp)) model.temp = use_temp;

        // the slowest 0 read: row 15 at 0 under 15 rows at 1, after a read of 1s
        for (int row = 0; row < 15; row++) access(1'b1, row[3:0], 16'hffff);
        access(1'b1, 4'd15, 16'h0000);
        access(1'b0, 4'd0, 16'h0000);
        access(1'b0, 4'd15, 16'h0000);
        @(posedge clk);
        edge_time = $realtime;
        #0.2 ce = 1'b0;
        fall_time = 0.0;
        fork
            begin
                @(dout[0]);
                fall_time = $realtime;
            end
            @(posedge clk);
        join_any
        disable fork;
        if (fall_time == 0.0) @(posedge clk);
        if (dout !== 16'h0000 || fall_time == 0.0)
            $fatal(1, "access_tb: row 15 read as %h at code %0d, no access time", dout, model.code);

        $display("code = %0d", model.code);
        $display("calfail = %0d", calfail);
        $display("access_ns = %.4f", fall_time - edge_time);
        $display("crossing_ns = %.4f", model.crossing_after_start * 1e9);
        $display("lag_ps = %.1f", (model.strobe_after_start - model.crossing_after_start) * 1e12);
        $finish;
    end

endmodule
