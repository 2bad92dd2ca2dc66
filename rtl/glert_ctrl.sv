module glert_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rep,
    output logic       cal,
    output logic       ready,
    output logic       calfail,
    output logic [3:0] code
);

    typedef enum logic [1:0] {
        LAUNCH,
        SEARCH,
        CONFIRM,
        DONE
    } state_t;

    state_t     state;
    logic       reading;
    logic [1:0] bit_index;
    logic [3:0] failing;
    logic [3:0] failing_next;
    logic [3:0] trial;

    // rep = 1 means the trial code strobed too early, so its bit is kept
    assign failing_next = rep ? (failing | (4'd1 << bit_index)) : failing;

    // a trial: a read at code 0 at one edge, which leaves the replica's latch at 1 (code 0 strobes at least
    // 100 ps before the replica crossing), the trial code and its read at the next, rep sampled at the one after
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= LAUNCH;
            reading   <= 1'b0;
            bit_index <= 2'd3;
            failing   <= 4'd0;
            trial     <= 4'd0;
            cal       <= 1'b0;
            ready     <= 1'b0;
            calfail   <= 1'b0;
            code      <= 4'd0;
        end else begin
            case (state)
                LAUNCH: begin
                    cal     <= 1'b1;
                    code    <= 4'd0;
                    trial   <= 4'd7;
                    reading <= 1'b1;
                    state   <= SEARCH;
                end

                SEARCH: begin
                    if (reading) begin
                        code    <= trial;
                        reading <= 1'b0;
                    end else begin
                        failing <= failing_next;
                        if (bit_index != 2'd0) begin
                            code      <= 4'd0;
                            trial     <= failing_next | ((4'd1 << (bit_index - 2'd1)) - 4'd1);
                            bit_index <= bit_index - 2'd1;
                            reading   <= 1'b1;
                        end else if (failing_next == 4'd15) begin
                            code    <= 4'd0;
                            trial   <= 4'd15;
                            reading <= 1'b1;
                            state   <= CONFIRM;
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
                    if (reading) begin
                        code    <= trial;
                        reading <= 1'b0;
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
