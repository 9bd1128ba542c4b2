// Test sequencer of kulna_biquad: one START rise steps the filter through its three test windows.
module kulna_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic START,
    output logic MODE1,
    output logic MODE0,
    output logic IRST,
    output logic BUSY
);

    // WINDOWS
    localparam int RESET_CLOCKS = 4;
    localparam int TEST_CLOCKS = 16;
    localparam int LOOP_CLOCKS = 512;

    typedef enum logic [1:0] {
        IDLE = 2'b00,  // mode 00, the filter
        INT1 = 2'b01,  // mode 01, first integrator alone
        INT2 = 2'b10,  // mode 10, second integrator alone
        LOOP = 2'b11   // mode 11, the filter with VOUT on TOUT
    } window_t;

    window_t window, window_next;
    logic [8:0] count, count_next;

    // START SYNCHRONISER
    // Two flip-flops for metastability, a third to find the rise.
    logic start_meta, start_sync, start_last;
    logic start_rise;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= START;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    assign start_rise = start_sync && !start_last;

    // WINDOW COUNTER
    // A START rise is taken only in IDLE; one during a run is ignored.
    always_comb begin
        window_next = window;
        count_next = count + 9'd1;
        case (window)
            IDLE: begin
                count_next = '0;
                if (start_rise)
                    window_next = INT1;
            end
            INT1:
                if (count == 9'(TEST_CLOCKS - 1)) begin
                    window_next = INT2;
                    count_next = '0;
                end
            INT2:
                if (count == 9'(TEST_CLOCKS - 1)) begin
                    window_next = LOOP;
                    count_next = '0;
                end
            LOOP:
                if (count == 9'(LOOP_CLOCKS - 1)) begin
                    window_next = IDLE;
                    count_next = '0;
                end
        endcase
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            window <= IDLE;
            count <= '0;
        end else begin
            window <= window_next;
            count <= count_next;
        end
    end

    // OUTPUTS
    // Registered from the next state, so each pin changes once on CLK's rising edge with no
    // decode glitch reaching the filter's mode logic.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            MODE1 <= 1'b0;
            MODE0 <= 1'b0;
            IRST <= 1'b0;
            BUSY <= 1'b0;
        end else begin
            MODE1 <= window_next[1];
            MODE0 <= window_next[0];
            IRST <= (window_next == INT1 || window_next == INT2) && count_next < 9'(RESET_CLOCKS);
            BUSY <= window_next != IDLE;
        end
    end

endmodule
