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
    real         crossing;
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

    // the search's trials are the second, fourth, sixth and eighth CAL reads, each after a read at code 0
    int cal_reads = 0;
    always @(model.trial_done) begin
        cal_reads++;
        if (cal_reads % 2 == 0 && cal_reads <= 8)
            $display("trial %0d %.1f", model.launch_code, model.replica_margin * 1e12);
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

        // Row 0 at 0 under 15 rows at 1, read right after a read of row 15, so that all four address bits change
        // and DOUT falls from 1. Calibration ends on row 15 in the same way.
        access(1'b1, 4'd0, 16'h0000);
        for (int row = 1; row < 16; row++) access(1'b1, row[3:0], 16'hffff);
        access(1'b0, 4'd15, 16'h0000);
        access(1'b0, 4'd0, 16'h0000);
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
            $fatal(1, "access_tb: row 0 read as %h at code %0d, no access time", dout, model.code);
        if (model.launch_row !== 4'd0 || model.launch_change !== 1'b1)
            $fatal(1, "access_tb: the timed read is not row 0 after an address change");

        // the replica with the address steady, as in calibration, at the supply and temperature of use
        crossing = model.discharge_start()
                 + model.discharge(model.parameter_at(model.C_RBL_REPLICA), model.parameter_at(model.I_READ_REPLICA), 15)
                 - model.parameter_at(model.CLK_TO_START);

        $display("code = %0d", model.code);
        $display("calfail = %0d", calfail);
        $display("access_ns = %.4f", fall_time - edge_time);
        $display("crossing_ns = %.4f", crossing * 1e9);
        $display("lag_ps = %.1f", (model.strobe_at(model.code) - crossing) * 1e12);
        $display("column_lag_ps = %.1f", (model.read_strobe - model.data_crossing[0]) * 1e12);
        $finish;
    end

endmodule
