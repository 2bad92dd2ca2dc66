module glert_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rep,
    output logic       cal,
    output logic       ready,
    output logic       calfail,
    output logic [3:0] code
);

    typedef enum logic [2:0] {
        LAUNCH,
        FIRST,
        SEARCH,
        CONFIRM,
        DONE
    } state_t;

    state_t     state;
    logic       set_trial;
    logic [1:0] bit_index;
    logic [3:0] failing;
    logic [3:0] failing_next;
    logic [3:0] trial_next;

    // rep = 1 means the trial code strobed too early, so its bit is kept
    assign failing_next = rep ? (failing | (4'd1 << bit_index)) : failing;
    assign trial_next   = failing_next | ((4'd1 << (bit_index - 2'd1)) - 4'd1);

    // The macro registers CODE at every rising edge, so a code set at one edge is read at the next. A trial
    // reads code 0 once, which leaves the replica's latch at 1 (code 0 strobes at least 100 ps before the
    // replica crossing), then its own code, and rep is sampled one edge later, where the next trial's code is
    // set. The first CAL read comes one edge after LAUNCH, with the code still at its reset value of 0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= LAUNCH;
            set_trial <= 1'b0;
            bit_index <= 2'd3;
            failing   <= 4'd0;
            cal       <= 1'b0;
            ready     <= 1'b0;
            calfail   <= 1'b0;
            code      <= 4'd0;
        end else begin
            case (state)
                LAUNCH: begin
                    cal   <= 1'b1;
                    state <= FIRST;
                end

                FIRST: begin
                    code  <= 4'd7;
                    state <= SEARCH;
                end

                SEARCH: begin
                    if (!set_trial) begin
                        code      <= 4'd0;
                        set_trial <= 1'b1;
                    end else begin
                        failing <= failing_next;
                        if (bit_index != 2'd0) begin
                            code      <= trial_next;
                            bit_index <= bit_index - 2'd1;
                            set_trial <= 1'b0;
                        end else if (failing_next == 4'd15) begin
                            code      <= 4'd15;
                            set_trial <= 1'b0;
                            state     <= CONFIRM;
                        end else begin
                            // one step of margin; failing_next < 15 here, so it cannot wrap
                            code  <= failing_next + 4'd1;
                            ready <= 1'b1;
                            cal   <= 1'b0;
                            state <= DONE;
                        end
                    end
                end

                CONFIRM: begin
                    if (!set_trial) begin
                        set_trial <= 1'b1;
                    end else begin
                        calfail <= rep;
                        ready   <= 1'b1;
                        cal     <= 1'b0;
                        state   <= DONE;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
