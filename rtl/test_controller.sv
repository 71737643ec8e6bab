// Vetrel test controller

`timescale 1ns / 1ns

// d_cosim lands its first connection on a vector's MSB, so the pins are
// packed as {rstn, clk, tdi, pgs} and {drv, buf_en, mux_en, sel0, sel1, tdo, tdoe}.

module test_controller #(
    parameter logic [15:0] KEY = 16'hA5C3
) (
    input  logic [3:0] pins_in,
    output logic [6:0] pins_out
);

    logic clk, rstn, tdi, pgs;
    logic drv, buf_en, mux_en, sel0, sel1, tdo, tdoe;

    assign {rstn, clk, tdi, pgs} = pins_in;
    assign pins_out = {drv, buf_en, mux_en, sel0, sel1, tdo, tdoe};

    localparam logic [15:0] SYNC_CYCLES = 16'd2;

    typedef enum logic [1:0] {
        HUNT,
        COMMAND,
        READ
    } state_t;

    state_t      state;
    logic [14:0] window;
    logic [6:0]  command;
    logic [3:0]  bit_count;
    logic        read_start;

    logic [1:0]  pg_sync;
    logic        counting;
    logic [15:0] count;

    logic [15:0] shift_out;
    logic [4:0]  out_count;

    wire [15:0] window_next  = {window[14:0], tdi};
    wire [7:0]  command_next = {command, tdi};

    // Synchronise PGS
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) pg_sync <= '0;
        else       pg_sync <= {pg_sync[0], pgs};
    end

    // Decode key and command
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            state      <= HUNT;
            window     <= '0;
            command    <= '0;
            bit_count  <= '0;
            read_start <= 1'b0;
            drv        <= 1'b0;
            buf_en     <= 1'b0;
            mux_en     <= 1'b0;
            sel1       <= 1'b0;
            sel0       <= 1'b0;
        end else begin
            read_start <= 1'b0;
            case (state)
                HUNT: begin
                    window <= window_next[14:0];
                    if (window_next == KEY) begin
                        state     <= COMMAND;
                        bit_count <= '0;
                    end
                end

                COMMAND: begin
                    command   <= command_next[6:0];
                    bit_count <= bit_count + 4'd1;
                    if (bit_count == 4'd7) begin
                        window    <= '0;
                        bit_count <= '0;
                        if (command_next[7]) begin
                            state      <= READ;
                            read_start <= 1'b1;
                        end else begin
                            state  <= HUNT;
                            drv    <= command_next[5];
                            buf_en <= command_next[4];
                            mux_en <= command_next[3];
                            sel1   <= command_next[2];
                            sel0   <= command_next[1];
                        end
                    end
                end

                READ: begin
                    bit_count <= bit_count + 4'd1;
                    if (bit_count == 4'd15) begin
                        state     <= HUNT;
                        bit_count <= '0;
                    end
                end

                default: state <= HUNT;
            endcase
        end
    end

    // Count clocks until PG
    wire start_count = (state == COMMAND) && (bit_count == 4'd7)
                       && !command_next[7] && command_next[6];

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            counting <= 1'b0;
            count    <= '0;
        end else if (start_count) begin
            counting <= 1'b1;
            count    <= '0;
        end else if (counting) begin
            if (pg_sync[1]) counting <= 1'b0;
            else if (count != 16'hFFFF) count <= count + 16'd1;
        end
    end

    // Shift the count out on falling edges
    wire [15:0] count_read = (count == 16'hFFFF) ? count
                           : (count < SYNC_CYCLES) ? 16'd0
                           : count - SYNC_CYCLES;

    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) begin
            shift_out <= '0;
            out_count <= '0;
            tdo       <= 1'b0;
            tdoe      <= 1'b0;
        end else if (read_start) begin
            shift_out <= {count_read[14:0], 1'b0};
            out_count <= 5'd15;
            tdo       <= count_read[15];
            tdoe      <= 1'b1;
        end else if (out_count != 0) begin
            shift_out <= {shift_out[14:0], 1'b0};
            out_count <= out_count - 5'd1;
            tdo       <= shift_out[15];
        end else begin
            tdo  <= 1'b0;
            tdoe <= 1'b0;
        end
    end

endmodule
