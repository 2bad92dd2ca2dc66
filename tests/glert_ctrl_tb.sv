`timescale 1ns / 1fs

module glert_ctrl_tb;

    localparam int NEVER = 16;
    localparam int LAST_EDGE = 15;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    logic [15:0] dout;
    logic        rst_n = 1'bx;
    logic        ready;
    logic        calfail;
    real         vdd;
    real         ibias;

    int checks = 0;
    int failures = 0;

    // what the array must hold, and the case under test (-1: the replica as the model has it)
    logic [15:0] image [16];
    int          first_pass = -1;
    int          search_pass = NEVER;
    bit          traffic = 1'b0;
    int          traffic_phase = 0;
    int          seed = 1;

    // launches seen by the monitor
    int launches_seen = 0;
    int cal_launches = 0;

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

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic string case_name(int pass);
        if (pass < 0) return "unshifted replica";
        if (pass == NEVER) return "replica never passes";
        return $sformatf("first pass at code %0d", pass);
    endfunction

    // the model's own delay line and replica read, in seconds after START
    function automatic real strobe(int trial_code);
        return model.strobe_at(trial_code[3:0]);
    endfunction

    function automatic real replica_decision();
        return model.discharge_start()
             + model.discharge(model.parameter_at(model.C_RBL_REPLICA), model.parameter_at(model.I_READ_REPLICA), 15)
             - model.parameter_at(model.CLK_TO_START) + model.parameter_at(model.T_LATCH);
    endfunction

    // crossing plus latch lag midway between the strobes of codes k - 1 and k, or 1 ns past code 15
    function automatic real shift_for(int pass);
        real step;
        if (pass == NEVER) return strobe(15) + 1.0e-9 - replica_decision();
        step = (pass == 0) ? strobe(1) - strobe(0) : strobe(pass) - strobe(pass - 1);
        return strobe(pass) - step / 2.0 - replica_decision();
    endfunction

    // The code of the n-th CAL read of a search. The macro registers CODE at the read's edge, so every trial is
    // read one edge after the controller sets it, and each follows a read at code 0. -1 where no read is due.
    function automatic int read_code(int pass, int read);
        int failing;
        int trial;

        failing = 0;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            trial = failing | ((1 << bit_index) - 1);
            if (read == 2 * (4 - bit_index)) return trial;
            if (trial < pass) failing |= 1 << bit_index;
        end
        if (read % 2 == 1 && read <= 9) return 0;
        if (failing == 15 && (read == 10 || read == 11)) return 15;
        return -1;
    endfunction

    function automatic int unshifted_first_pass();
        for (int trial = 0; trial < 16; trial++)
            if (strobe(trial) >= replica_decision()) return trial;
        return NEVER;
    endfunction

    function automatic bit array_intact();
        for (int row = 0; row < 16; row++)
            if (model.array[row] !== image[row]) return 1'b0;
        return 1'b1;
    endfunction

    // every launch before READY must be a CAL read of row 15 with the replica on the intended side
    always @(posedge clk) begin
        logic ready_before;
        real  margin;
        real  least;

        ready_before = ready;
        #0.1;
        if (model.launches != launches_seen) begin
            launches_seen = model.launches;
            if (!ready_before) begin
                check(model.launch_cal === 1'b1 && model.launch_row === 4'd15,
                      $sformatf("%s: read of row %0d launched before READY without CAL", case_name(first_pass),
                                model.launch_row));
                if (model.launch_cal === 1'b1) begin
                    cal_launches++;
                    check(model.launch_code === 4'(read_code(search_pass, cal_launches))
                          && read_code(search_pass, cal_launches) >= 0,
                          $sformatf("%s: CAL read %0d at code %0d, expected %0d", case_name(first_pass), cal_launches,
                                    model.launch_code, read_code(search_pass, cal_launches)));
                end
                if (model.launch_cal === 1'b1 && first_pass >= 0) begin
                    margin = model.replica_margin;
                    least = (strobe(1) - strobe(0)) / 4.0;
                    check((margin >= 0.0) == (model.launch_code >= first_pass) && (margin > least || margin < -least),
                          $sformatf("%s: replica margin %0.1f ps at code %0d", case_name(first_pass), margin * 1e12,
                                    model.launch_code));
                end
            end
        end
    end

    // before READY the inputs ask for reads and writes of rows 0 to 14, alternating
    always @(posedge clk) begin
        #0.2;
        if (traffic && !ready) begin
            traffic_phase++;
            ce = 1'b1;
            we = traffic_phase[0];
            addr = 4'(traffic_phase % 15);
            din = 16'($random(seed));
        end else if (traffic) begin
            ce = 1'b0;
            we = 1'b0;
        end
    end

    // reset asserted 3 ns into a cycle, held over three edges, released 0.2 ns after the fourth
    task automatic reset(input string where);
        @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        check(!ready && !calfail && !model.cal,
              $sformatf("%s: READY, CALFAIL or CAL high 1 ns after RST_N fell", where));
        repeat (3) begin
            @(posedge clk);
            #1;
            check(!ready && !calfail && !model.cal, $sformatf("%s: READY, CALFAIL or CAL high in reset", where));
        end
        @(posedge clk);
        #0.2 rst_n = 1'b1;
    endtask

    // one calibration: an aborted search first, then a full one from a fresh release
    task automatic calibrate(input int pass, input int abort_edge);
        int expected_code;
        int expected_edge;
        int ready_edge;
        int cal_reads;
        logic [3:0] code;
        logic fail_flag;
        logic [3:0] accepted_row;
        logic [15:0] accepted_word;
        string name;

        name = case_name(pass);
        first_pass = pass;
        model.replica_shift = (pass >= 0) ? shift_for(pass) : 0.0;
        if (pass < 0) pass = unshifted_first_pass();
        search_pass = pass;
        expected_code = (pass >= 15) ? 15 : pass + 1;
        expected_edge = (pass >= 15) ? 12 : 10;
        accepted_row = 4'(pass + 3);
        accepted_word = 16'h1b2d ^ 16'(pass);

        traffic = 1'b1;
        traffic_phase = pass;
        reset(name);
        cal_launches = 0;
        repeat (abort_edge) @(posedge clk);
        reset($sformatf("%s, search reset 3 ns after edge %0d", name, abort_edge + 1));

        cal_launches = 0;
        ready_edge = 0;
        for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
            @(posedge clk);
            #0.5;
            if (ready === 1'b1 && ready_edge == 0) begin
                ready_edge = edge_count;
                code = model.code;
                fail_flag = calfail;
                cal_reads = cal_launches;

                // the first access is taken at the edge after READY
                ce = 1'b1;
                we = 1'b1;
                addr = accepted_row;
                din = accepted_word;
            end else if (ready_edge != 0 && edge_count == ready_edge + 1) begin
                check(model.array[accepted_row] === accepted_word,
                      $sformatf("%s: write at the edge after READY did not land", name));
                if (model.array[accepted_row] === accepted_word) image[accepted_row] = accepted_word;
            end
            if (ready !== 1'b1)
                check(calfail === 1'b0, $sformatf("%s: CALFAIL high before READY at edge %0d", name, edge_count));
        end
        traffic = 1'b0;

        check(ready_edge == expected_edge,
              $sformatf("%s: READY at edge %0d, expected %0d", name, ready_edge, expected_edge));
        check(ready_edge != 0 && code === 4'(expected_code),
              $sformatf("%s: code %0d, expected %0d", name, code, expected_code));
        check(ready_edge != 0 && fail_flag === (pass == NEVER),
              $sformatf("%s: CALFAIL %0d with READY", name, fail_flag));
        check(ready_edge != 0 && cal_reads == expected_edge - 1,
              $sformatf("%s: %0d CAL reads up to READY, expected %0d", name, cal_reads, expected_edge - 1));
        check(ready === 1'b1 && model.code === code && calfail === fail_flag,
              $sformatf("%s: code, READY or CALFAIL moved after READY", name));
        check(array_intact(), $sformatf("%s: the array changed before READY", name));
        $display("case %s: code %0d, READY at edge %0d, CALFAIL %0d", name, code, ready_edge, fail_flag);
    endtask

    // inputs change 0.2 ns after the rising edge
    task automatic access(input logic write, input logic [3:0] row, input logic [15:0] data);
        @(posedge clk);
        #0.2;
        ce = 1'b1;
        we = write;
        addr = row;
        din = data;
    endtask

    // each word read back just before the edge after its read
    task automatic read_back();
        logic [15:0] word [16];

        for (int row = 0; row < 16; row++) begin
            word[row] = 16'h5a3c ^ (16'(row) * 16'h1111);
            access(1'b1, row[3:0], word[row]);
        end
        for (int row = 0; row < 16; row++) begin
            access(1'b0, row[3:0], 16'h0000);
            if (row > 0) begin
                #9.7;
                check(dout === word[row - 1], $sformatf("row %0d read back as %h, written %h", row - 1, dout,
                                                         word[row - 1]));
            end
        end
        @(posedge clk);
        #0.2 ce = 1'b0;
        #9.5;
        check(dout === word[15], $sformatf("row 15 read back as %h, written %h", dout, word[15]));
        for (int row = 0; row < 16; row++) image[row] = word[row];
        check(array_intact(), "the array after the writes holds other words than were written");
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
        if (!$value$plusargs("ibias=%f", ibias)) ibias = 10e-6;

        // rows the calibration must leave alone
        #1;
        for (int row = 0; row < 16; row++) begin
            image[row] = 16'hc35a ^ (16'(row) * 16'h0f0f);
            model.array[row] = image[row];
        end

        // first pass at each code, and never; each search is first cut short by a reset between edges 2 and 11
        for (int pass = 0; pass <= NEVER; pass++)
            calibrate(pass, (pass < 15) ? 1 + pass % 8 : pass - 6);

        // the replica as the model computes it, then a write and read-back of every row
        calibrate(-1, 4);
        read_back();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
