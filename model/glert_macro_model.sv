`timescale 1ns / 1fs

module glert_macro_model #(
    parameter string PARAMS      = "glert_model.params",
    parameter real   TEMP        = 27.0,
    parameter real   HALF_PERIOD = 5.0e-9
) (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT,
    input  logic        RST_N,
    output logic        READY,
    output logic        CALFAIL,
    input  real         VDD,
    input  real         IBIAS
);

    localparam int NAMES = 20;
    localparam int POINTS = 9;

    typedef enum int {
        CLK_TO_RDEN, CLK_TO_START, RDEN_TO_RWL, RWL_EDGE, CLK_TO_SELECT, SELECT_TO_RWL, C_RBL, C_RBL_REPLICA, I_READ,
        I_READ_REPLICA, I_LEAK, I_KEEPER, T0_A, T0_B, STEP_G0, STEP_G1, T_LATCH, T_DOUT, POINT_VDD, POINT_TEMP
    } name_t;

    // fitted points, one row of parameters each
    real fitted [POINTS][NAMES];
    int  points;
    real temp;

    // the array and the replica's read
    logic [15:0] array [16];
    logic        rep;
    logic        cal;
    logic [3:0]  code;

    // The address register takes ADDR, or row 15 under CAL, at every edge, and a read whose row differs from the
    // one registered at the edge before waits for the new row's select.
    logic [3:0]  address;

    // read in flight, set at the rising edge
    int          launches = 0;
    logic        launch_cal;
    logic [3:0]  launch_row;
    logic        launch_change;
    logic [3:0]  launch_code;
    real         launch_time;

    // the last read's figures, in seconds
    real  crossing_after_start;
    real  strobe_after_start;
    real  replica_margin;
    real  data_crossing [16];
    real  read_wordline;
    real  read_strobe;
    real  restored_column [16];
    event trial_done;

    // added to the replica's crossing; the controller bench moves it to set the code at which a trial first passes
    real replica_shift = 0.0;

    glert_ctrl controller (
        .clk    (CLK),
        .rst_n  (RST_N),
        .rep    (rep),
        .cal    (cal),
        .ready  (READY),
        .calfail(CALFAIL),
        .code   (code)
    );

    function automatic string name_of(int index);
        case (index)
            CLK_TO_RDEN:    return "clk_to_rden";
            CLK_TO_START:   return "clk_to_start";
            RDEN_TO_RWL:    return "rden_to_rwl";
            RWL_EDGE:       return "rwl_edge";
            CLK_TO_SELECT:  return "clk_to_select";
            SELECT_TO_RWL:  return "select_to_rwl";
            C_RBL:          return "c_rbl";
            C_RBL_REPLICA:  return "c_rbl_replica";
            I_READ:         return "i_read";
            I_READ_REPLICA: return "i_read_replica";
            I_LEAK:         return "i_leak";
            I_KEEPER:       return "i_keeper";
            T0_A:           return "t0_a";
            T0_B:           return "t0_b";
            STEP_G0:        return "step_g0";
            STEP_G1:        return "step_g1";
            T_LATCH:        return "t_latch";
            T_DOUT:         return "t_dout";
            default:        return "";
        endcase
    endfunction

    // parameter file: "point VDD TEMP" opens a point, then "NAME VALUE" lines
    task automatic load(string path);
        int     file;
        string  line;
        string  word;
        real    first;
        real    second;
        int     fields;
        int     found;
        bit     seen [POINTS][NAMES];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "glert_macro_model: cannot open parameter file %s", path);
        points = 0;
        while ($fgets(line, file) > 0) begin
            fields = $sscanf(line, "%s %f %f", word, first, second);
            if (fields <= 0 || word.substr(0, 0) == "#") continue;
            if (word == "point") begin
                if (fields != 3) $fatal(1, "glert_macro_model: bad point line in %s: %s", path, line);
                if (points == POINTS) $fatal(1, "glert_macro_model: more than %0d points in %s", POINTS, path);
                fitted[points][POINT_VDD] = first;
                fitted[points][POINT_TEMP] = second;
                points++;
            end else begin
                found = -1;
                for (int index = 0; index < POINT_VDD; index++)
                    if (name_of(index) == word) found = index;
                if (found < 0 || fields != 2 || points == 0)
                    $fatal(1, "glert_macro_model: unknown or misplaced line in %s: %s", path, line);
                fitted[points - 1][found] = first;
                seen[points - 1][found] = 1'b1;
            end
        end
        $fclose(file);

        if (points == 0) $fatal(1, "glert_macro_model: no point in %s", path);
        for (int point = 0; point < points; point++)
            for (int index = 0; index < POINT_VDD; index++)
                if (!seen[point][index])
                    $fatal(1, "glert_macro_model: %s has no %s at point %0d", path, name_of(index), point);
    endtask

    // the fitted points must form a full grid of supplies and temperatures
    function automatic int point_at(real vdd, real temperature);
        for (int point = 0; point < points; point++)
            if ((fitted[point][POINT_VDD] - vdd) ** 2 < 1e-8 && (fitted[point][POINT_TEMP] - temperature) ** 2 < 1e-4)
                return point;
        $fatal(1, "glert_macro_model: the fitted points are no grid, nothing at %g V, %g C", vdd, temperature);
        return 0;
    endfunction

    // the grid values on either side of a value, clamped at the ends
    function automatic real grid_below(int column, real value);
        real below;
        below = 1e30;
        for (int point = 0; point < points; point++)
            if (fitted[point][column] < below) below = fitted[point][column];
        for (int point = 0; point < points; point++)
            if (fitted[point][column] <= value && fitted[point][column] > below) below = fitted[point][column];
        return below;
    endfunction

    function automatic real grid_above(int column, real value);
        real above;
        above = -1e30;
        for (int point = 0; point < points; point++)
            if (fitted[point][column] > above) above = fitted[point][column];
        for (int point = 0; point < points; point++)
            if (fitted[point][column] >= value && fitted[point][column] < above) above = fitted[point][column];
        return above;
    endfunction

    // bilinear in supply and temperature between the fitted points
    function automatic real parameter_at(int index);
        real vdd_low, vdd_high, temp_low, temp_high, along_vdd, along_temp;
        real corner00, corner01, corner10, corner11;

        vdd_low = grid_below(POINT_VDD, VDD);
        vdd_high = grid_above(POINT_VDD, VDD);
        temp_low = grid_below(POINT_TEMP, temp);
        temp_high = grid_above(POINT_TEMP, temp);
        if (vdd_low > vdd_high) vdd_low = vdd_high;
        if (temp_low > temp_high) temp_low = temp_high;
        along_vdd = (vdd_high > vdd_low) ? (VDD - vdd_low) / (vdd_high - vdd_low) : 0.0;
        along_temp = (temp_high > temp_low) ? (temp - temp_low) / (temp_high - temp_low) : 0.0;
        corner00 = fitted[point_at(vdd_low, temp_low)][index];
        corner01 = fitted[point_at(vdd_low, temp_high)][index];
        corner10 = fitted[point_at(vdd_high, temp_low)][index];
        corner11 = fitted[point_at(vdd_high, temp_high)][index];
        return (1.0 - along_vdd) * ((1.0 - along_temp) * corner00 + along_temp * corner01)
             + along_vdd * ((1.0 - along_temp) * corner10 + along_temp * corner11);
    endfunction

    // delay line: T0 + code x step after START
    function automatic real strobe_at(logic [3:0] trial_code);
        real t0, step;
        t0 = parameter_at(T0_A) + parameter_at(T0_B) / IBIAS;
        step = 1.0 / (parameter_at(STEP_G0) + parameter_at(STEP_G1) * IBIAS);
        return t0 + trial_code * step;
    endfunction

    // RWL at half VDD after the edge, row steady
    function automatic real wordline_at();
        return parameter_at(CLK_TO_RDEN) + parameter_at(RDEN_TO_RWL);
    endfunction

    // after an address change, the later of RDEN and the new row's select drives RWL
    function automatic real wordline_after_change();
        real selected;
        selected = parameter_at(CLK_TO_SELECT) + parameter_at(SELECT_TO_RWL);
        return (selected > wordline_at()) ? selected : wordline_at();
    endfunction

    // The read current follows RWL up its upper edge. Taken as a ramp from RWL at half VDD to full current at
    // 90%, it removes the charge of half that time at full current, so the discharge counts from the ramp's middle.
    function automatic real discharge_from(real wordline);
        return wordline + parameter_at(RWL_EDGE) / 2.0;
    endfunction

    function automatic real discharge_start();
        return discharge_from(wordline_at());
    endfunction

    // RBL at half VDD after RWL: read current into the RBL capacitance against the leakage of the cells at 1
    function automatic real discharge(real capacitance, real current, int ones);
        real net;
        net = current - ones * parameter_at(I_LEAK);
        if (net <= 0.0) return 1.0;
        return capacitance * (VDD / 2.0) / net;
    endfunction

    // RBL from VSS back to 0.95 VDD through the keeper
    function automatic real restore();
        return parameter_at(C_RBL) * 0.95 * VDD / parameter_at(I_KEEPER);
    endfunction

    function automatic int ones_beside(int column, logic [3:0] row);
        int count = 0;
        for (int other = 0; other < 16; other++)
            if (other != row && array[other][column] === 1'b1) count++;
        return count;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) path = PARAMS;
        if (!$value$plusargs("temp=%f", temp)) temp = TEMP;
        load(path);
        rep = 1'b0;
        DOUT = 'x;
        for (int row = 0; row < 16; row++) array[row] = 'x;
        for (int column = 0; column < 16; column++) restored_column[column] = 0.0;
    end

    // input registers with the READY gate and the CAL override
    // The macro registers CODE at every edge as well, so a read strobes at the code that the controller held
    // before the read's own edge, not at the one that it sets there.
    always @(posedge CLK) begin
        address <= cal ? 4'd15 : ADDR;
        if (cal || (READY && CE && !WE)) begin
            launches      <= launches + 1;
            launch_cal    <= cal;
            launch_row    <= cal ? 4'd15 : ADDR;
            launch_change <= (cal ? 4'd15 : ADDR) !== address;
            launch_code   <= code;
            launch_time   <= $realtime * 1e-9;
        end else if (READY && CE) begin
            array[ADDR] <= DIN;
        end
    end

    // one read: crossings, strobe, latch decisions and DOUT; it ends within the cycle, so no launch is missed
    always @(launches) begin
        real         start, wordline, strobe, falling;
        logic [15:0] value;
        logic        replica_reads_one;

        start = parameter_at(CLK_TO_START);
        wordline = launch_change ? wordline_after_change() : wordline_at();
        strobe = start + strobe_at(launch_code);
        falling = HALF_PERIOD;

        for (int column = 0; column < 16; column++) begin
            data_crossing[column] = discharge_from(wordline) + discharge(parameter_at(C_RBL), parameter_at(I_READ),
                                                         ones_beside(column, launch_row));
            if (array[launch_row][column] === 1'b1)
                value[column] = (launch_time + wordline < restored_column[column]) ? 1'bx : 1'b1;
            else if (array[launch_row][column] === 1'b0)
                value[column] = (strobe >= data_crossing[column] + parameter_at(T_LATCH)) ? 1'b0 : 1'b1;
            else
                value[column] = 1'bx;
        end

        // the replica reads 0 only at row 15, and its other 15 cells hold 1
        crossing_after_start = discharge_from(wordline)
                             + discharge(parameter_at(C_RBL_REPLICA), parameter_at(I_READ_REPLICA), 15)
                             + replica_shift - start;
        strobe_after_start = strobe - start;
        replica_margin = strobe_after_start - crossing_after_start - parameter_at(T_LATCH);
        replica_reads_one = (launch_row != 4'd15) || replica_margin < 0.0;
        read_wordline = wordline;
        read_strobe = strobe;

        // a strobe after the falling edge meets RBL on its way back to VDD
        if (strobe >= falling) begin
            value = 'x;
            replica_reads_one = 1'bx;
        end

        for (int column = 0; column < 16; column++)
            if (array[launch_row][column] !== 1'b1)
                restored_column[column] = launch_time + falling + wordline_at() + restore();
        if (launch_cal) -> trial_done;

        #((strobe < falling ? strobe + parameter_at(T_DOUT) : falling) * 1e9);
        DOUT = value;
        rep = replica_reads_one;
    end

endmodule
