module trim_search #(
    parameter int ENTRY_WAIT = 84,
    parameter int ZERO_WAIT = 12,
    parameter int STEP_WAIT = 8,
    parameter int FINE_WAIT = 7,
    parameter int FINE_TOP = 26,
    parameter int CONFIRM_WAIT = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic       fuse_sel,
    input  logic [4:0] fuse_code,
    output logic       trim,
    output logic       sel,
    output logic [4:0] code,
    output logic       busy,
    output logic       done,
    output logic       sdo
);

    localparam int LONGEST = (ENTRY_WAIT > ZERO_WAIT) ? ENTRY_WAIT : ZERO_WAIT;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);
    localparam int FRAME_BITS = 7;
    localparam int MIDDLE = FINE_TOP / 2;

    typedef enum logic [3:0] {
        IDLE,
        ENTRY,
        ZERO,
        B_TOP,
        B_JUMP,
        B_MIDDLE,
        B_REARM,
        B_DOWN,
        A_UP,
        SHIFT
    } state_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0] cmp_sync;
    logic [2:0] start_sync;
    logic sel_search;
    logic [4:0] code_search;
    logic [4:0] code_target;
    logic bridging;
    logic confirming;
    logic jumped;
    logic [FRAME_BITS-2:0] frame;

    wire cmp_high = cmp_sync[1];
    wire start_edge = start_sync[1] & ~start_sync[2];
    wire settled = (count == '0);

    // a high read counts once a second read after the confirm wait agrees, so that a ring which has
    // gone again does not stop the search
    wire reading = (state != IDLE) && (state != SHIFT);
    wire checking = reading && settled && cmp_high && !confirming;
    wire high = cmp_high && confirming;

    // fuse pins pass through while idle
    assign sel = trim ? sel_search : (fuse_sel & rst_n);
    assign code = trim ? code_search : (fuse_code & {5{rst_n}});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_sync <= '0;
        end else begin
            cmp_sync <= {cmp_sync[0], cmp};
        end
    end

    // start history resets high so that a level held through reset is not an edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '1;
        end else begin
            start_sync <= {start_sync[1:0], start};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            trim <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            sdo <= 1'b0;
            sel_search <= 1'b0;
            code_search <= '0;
            code_target <= '0;
            bridging <= 1'b0;
            confirming <= 1'b0;
            jumped <= 1'b0;
            frame <= '0;
        end else begin
            if (!settled) begin
                count <= count - 1'b1;
            end
            if (bridging) begin
                code_search <= code_target;
                bridging <= 1'b0;
            end
            if (checking) begin
                confirming <= 1'b1;
                count <= COUNT_BITS'(CONFIRM_WAIT - 1);
            end else if (settled) begin
                confirming <= 1'b0;
            end
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        state <= ENTRY;
                        count <= COUNT_BITS'(ENTRY_WAIT - 1);
                        trim <= 1'b1;
                        busy <= 1'b1;
                        sel_search <= 1'b1;
                        code_search <= 5'd31;
                        jumped <= 1'b0;
                    end
                end
                ENTRY: begin
                    if (settled && !checking) begin
                        if (high) begin
                            finish(1'b1);
                        end else begin
                            state <= ZERO;
                            count <= COUNT_BITS'(ZERO_WAIT - 1);
                            code_search <= 5'd0;
                        end
                    end
                end
                // code 0 follows the largest well step and its trip can sit within a step of zero, so this
                // read waits longest, as do the reads after well B's jumps
                ZERO: begin
                    if (settled && !checking) begin
                        count <= COUNT_BITS'(STEP_WAIT - 1);
                        if (high) begin
                            state <= B_TOP;
                            sel_search <= 1'b1;
                            code_search <= 5'd31;
                        end else begin
                            state <= A_UP;
                            sel_search <= 1'b0;
                            step_to(5'd1, 5'd0);
                        end
                    end
                end
                // stop with sat if the output stays high at B/31: the offset is then
                // within the hysteresis of the range end and B/30 would leave it positive
                B_TOP: begin
                    if (settled && !checking) begin
                        if (high) begin
                            finish(1'b1);
                        end else if (jumped) begin
                            state <= B_DOWN;
                            count <= COUNT_BITS'(STEP_WAIT - 1);
                            code_search <= 5'd30;
                        end else begin
                            state <= B_JUMP;
                            count <= COUNT_BITS'(ZERO_WAIT - 1);
                            code_search <= 5'(FINE_TOP);
                            jumped <= 1'b1;
                        end
                    end
                end
                // Well B is searched from the top fine code, then from the middle one, and stepped down from
                // wherever the output stayed low. A high at the top fine code puts the offset among the
                // coarse codes, stepped down from B/31. A high at the middle code is cleared at B/31, which
                // lifts the trip clear of the hysteresis, and the codes above the middle are stepped down.
                // Each jump moves the well by a quarter to three quarters of the full boost, which settles
                // through the tree in 5 to 6 time constants of about 150 ns, so the read after it waits
                // ZERO_WAIT. A high missed at the top fine code would send the search below the middle and
                // end it at B/0.
                B_JUMP: begin
                    if (settled && !checking) begin
                        if (high) begin
                            state <= B_TOP;
                            count <= COUNT_BITS'(STEP_WAIT - 1);
                            code_search <= 5'd31;
                        end else begin
                            state <= B_MIDDLE;
                            step_to(5'(MIDDLE), code_search | 5'(MIDDLE));
                            count <= COUNT_BITS'(ZERO_WAIT);
                        end
                    end
                end
                B_MIDDLE: begin
                    if (settled && !checking) begin
                        if (high) begin
                            state <= B_REARM;
                            count <= COUNT_BITS'(STEP_WAIT - 1);
                            code_search <= 5'd31;
                        end else begin
                            state <= B_DOWN;
                            step_code(code_search - 1'b1, code_search | (code_search - 1'b1));
                        end
                    end
                end
                B_REARM: begin
                    if (settled && !checking) begin
                        if (high) begin
                            finish(1'b1);
                        end else begin
                            state <= B_DOWN;
                            count <= COUNT_BITS'(ZERO_WAIT - 1);
                            code_search <= 5'(FINE_TOP - 1);
                        end
                    end
                end
                B_DOWN: begin
                    if (settled && !checking) begin
                        if (high || code_search == 5'd0) begin
                            finish(1'b0);
                        end else begin
                            step_code(code_search - 1'b1, code_search | (code_search - 1'b1));
                        end
                    end
                end
                A_UP: begin
                    if (settled && !checking) begin
                        if (high) begin
                            finish(1'b0);
                        end else if (code_search == 5'd31) begin
                            finish(1'b1);
                        end else begin
                            step_code(code_search + 1'b1, code_search & (code_search + 1'b1));
                        end
                    end
                end
                SHIFT: begin
                    if (settled) begin
                        state <= IDLE;
                        trim <= 1'b0;
                        busy <= 1'b0;
                        done <= 1'b0;
                        sdo <= 1'b0;
                    end else begin
                        sdo <= frame[FRAME_BITS-2];
                        frame <= {frame[FRAME_BITS-3:0], 1'b0};
                    end
                end
                default: begin
                    state <= IDLE;
                    trim <= 1'b0;
                    busy <= 1'b0;
                    done <= 1'b0;
                    sdo <= 1'b0;
                end
            endcase
        end
    end

    // A step reaches its code through a bridge code that only adds bits on the way down well B and only
    // clears bits on the way up well A, then only clears or only adds. The level shifters switch one way
    // faster than the other, so a direct step passes through codes on either side, and one that lowers
    // the trip for a few tens of ns latches the comparator high.
    // A read samples the output FINE_WAIT or STEP_WAIT less two clocks after the code changes, while the
    // well settles on its tap with a time constant of about 150 ns. On the slow die a fine step's trip comes
    // within 0.05 mV (at the comparator) of its end after 450 ns and a coarse step's after 575 ns, and a
    // read before that misses a small overdrive and stops a code late, so each read waits to resolve a small
    // overdrive.
    task automatic step_to(input logic [4:0] target, input logic [4:0] bridge);
        count <= COUNT_BITS'((target <= 5'(FINE_TOP)) ? FINE_WAIT : STEP_WAIT);
        code_search <= bridge;
        code_target <= target;
        bridging <= 1'b1;
    endtask

    // A bridge eight or more codes from its target (A/7 to A/8 passes through code 0, B/16 to B/15 through
    // B/31) swings the well for a clock first, and on the slow die a small overdrive then appears 590 ns
    // after the target, later than a fine read, so such a step waits ZERO_WAIT.
    task automatic step_code(input logic [4:0] target, input logic [4:0] bridge);
        step_to(target, bridge);
        if ((target ^ bridge) >= 5'd8) begin
            count <= COUNT_BITS'(ZERO_WAIT);
        end
    endtask

    // frame is sel, code msb first, sat
    task automatic finish(input logic sat);
        state <= SHIFT;
        count <= COUNT_BITS'(FRAME_BITS - 1);
        done <= 1'b1;
        sdo <= sel_search;
        frame <= {code_search, sat};
    endtask

endmodule
