// ------------------------------------------------------------------------
// sequencer_tb.sv  self-checking sequencer testbench and reset test
// ------------------------------------------------------------------------
`timescale 1ps / 1ps

module sequencer_tb;
    localparam int WAKE_CYCLES    = 512;
    localparam int PERIOD         = 1250;
    localparam int HIGH_TIME      = 625;
    localparam int SEED           = 7411;
    localparam int RANDOM_PERIODS = 10000;
    localparam int SHOWN_FAILURES = 20;
    localparam int IDLE           = -1;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic pd = 1'bx;
    logic cs = 1'b0;
    logic we = 1'b0;
    logic latch, pre_n, wlen, sae_en, wden, ready;

    sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cs(cs), .we(we),
        .latch(latch), .pre_n(pre_n), .wlen(wlen),
        .sae_en(sae_en), .wden(wden), .ready(ready)
    );

    // ---------------------------------------------------------------- clock
    // Rising edges at 625 ps + k x 1250 ps. The clock can be held low
    // between cycles.
    bit clock_running = 1'b1;

    initial forever begin
        #(PERIOD - HIGH_TIME);
        if (clock_running) clk = 1'b1;
        #HIGH_TIME;
        clk = 1'b0;
    end

    // ---------------------------------------------------------------- reference model
    // Written from the phase table and the pin rules. A step runs from one
    // rising edge to the next, and step 7 ends in idle unless a request is
    // accepted at its closing edge. The write latch is open at idle and in
    // step 7 and cleared in reset, so SAE_EN follows WE there.
    int step = IDLE;
    bit cycle_write;
    bit clock_low;
    bit model_reset = 1'b1;
    bit model_ready;
    int wake_edges;

    function automatic bit in_steps(int first, int last);
        return step >= first && step <= last;
    endfunction

    function automatic logic [5:0] expected();
        logic latch_e, pre_n_e, wlen_e, sae_en_e, wden_e;

        latch_e  = !in_steps(0, 4);
        pre_n_e  = in_steps(0, 4);
        wlen_e   = cycle_write ? in_steps(1, 2) : in_steps(0, 2);
        sae_en_e = !cycle_write && in_steps(0, 3);
        wden_e   = cycle_write && in_steps(1, 3);
        if (model_reset)                    sae_en_e = 1'b1;
        else if (step == IDLE || step == 7) sae_en_e = !we;
        return {latch_e, pre_n_e, wlen_e, sae_en_e, wden_e, model_ready};
    endfunction

    // Request accounting
    int cycles_checked, reads, writes, ignored_requests, wake_ups;

    task automatic model_rise(input logic request, input logic write_request);
        bit accepted;

        clock_low = 1'b0;
        if (model_reset) return;

        accepted = request && model_ready && (step == IDLE || step == 7);
        if (request && !accepted) ignored_requests++;

        if (!model_ready) begin
            wake_edges++;
            if (wake_edges == WAKE_CYCLES) begin
                model_ready = 1'b1;
                wake_ups++;
            end
        end

        if (step >= 0 && step < 7) begin
            step++;
        end else if (accepted) begin
            step        = 0;
            cycle_write = write_request;
            if (write_request) writes++;
            else               reads++;
        end else begin
            step = IDLE;
        end
    endtask

    task automatic model_pins(input logic rst_n_pin, input logic pd_pin);
        if (!rst_n_pin || pd_pin) begin
            model_reset = 1'b1;
            step        = IDLE;
            model_ready = 1'b0;
            wake_edges  = 0;
        end else begin
            model_reset = 1'b0;
        end
    endtask

    // ---------------------------------------------------------------- comparison
    // Nothing is judged before the first reset, while the power-up state is
    // still unknown. From then on every output that is X or Z counts as
    // unknown and every other difference from the model as a failure.
    int failures, unknown_outputs;
    bit reset_applied;
    string output_names [6] = '{"LATCH", "PRE_N", "WLEN", "SAE_EN", "WDEN", "READY"};

    function automatic string where();
        string kind, half;

        if (step == IDLE && model_reset) return pd === 1'b1 ? "in power-down" : "in reset";
        if (step == IDLE) return "idle";
        kind = "read";
        if (cycle_write) kind = "write";
        half = "high";
        if (clock_low) half = "low";
        return $sformatf("step %0d of a %s, %s half", step, kind, half);
    endfunction

    task automatic check();
        logic [5:0] seen, model;

        if (!reset_applied) return;
        seen  = {latch, pre_n, wlen, sae_en, wden, ready};
        model = expected();
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            if ($isunknown(seen[bit_index])) begin
                unknown_outputs++;
                if (unknown_outputs <= SHOWN_FAILURES)
                    $display("unknown at %0t ps, %s: %s is %b", $time, where(),
                             output_names[5 - bit_index], seen[bit_index]);
            end else if (seen[bit_index] !== model[bit_index]) begin
                failures++;
                if (failures <= SHOWN_FAILURES)
                    $display("mismatch at %0t ps, %s: %s is %b, model %b", $time, where(),
                             output_names[5 - bit_index], seen[bit_index], model[bit_index]);
            end
        end
    endtask

    // ---------------------------------------------------------------- drivers
    // Inputs move 1 ps after the falling edge, which leaves CS 624 ps of
    // setup. The outputs are compared 1 ps after every edge and every input
    // change.
    task automatic clock_with(input logic next_cs, input logic next_we);
        cs = next_cs;
        we = next_we;
        #1 check();

        @(posedge clk);
        #1;
        model_rise(cs, we);
        check();

        @(negedge clk);
        #1;
        clock_low = 1'b1;
        if (step == 7 && !model_reset) cycles_checked++;
        check();
    endtask

    task automatic set_pins(input logic next_rst_n, input logic next_pd);
        rst_n = next_rst_n;
        pd    = next_pd;
        if (!next_rst_n) reset_applied = 1'b1;
        model_pins(next_rst_n, next_pd);
        #1 check();
    endtask

    task automatic idle_for(input int periods);
        repeat (periods) clock_with(1'b0, we);
    endtask

    // WE moves in the low half of step 6 at the earliest, 8.125 ns after the
    // launching edge, which keeps its 7.5 ns hold. Its 2.5 ns setup is not
    // kept ahead of a back-to-back cycle, because the zero-delay RTL samples
    // WE at the launching edge only. CS is low at the edge before every
    // request.
    function automatic bit we_free();
        return step == IDLE || step >= 6;
    endfunction

    // One access, launched at the next rising edge. A stray request at the
    // edge that starts stray_step (1 to 7) must be ignored. The access ends
    // in the low half of step 7, where the next one can follow back to back.
    task automatic access(input logic write_access, input int stray_step = 0);
        clock_with(1'b1, write_access);
        for (int next_step = 1; next_step <= 7; next_step++)
            clock_with(next_step == stray_step, write_access);
    endtask

    // Reset between cycles, through standby when standby is set. RST_N stays
    // low for 20 ns after PD falls, the rail ramp time.
    task automatic reset_between_cycles(input bit standby, input int low_periods);
        set_pins(1'b0, 1'b0);
        if (standby) begin
            idle_for(1);
            set_pins(1'b0, 1'b1);
            idle_for(low_periods);
            set_pins(1'b0, 1'b0);
            idle_for(16);
        end else begin
            idle_for(low_periods);
        end
        set_pins(1'b1, 1'b0);
    endtask

    // Standby between cycles with RST_N high throughout. PD alone must stop
    // the counter and clear READY, so requests while it is high are ignored,
    // and so are those of the wake-up count after it falls.
    task automatic standby_without_reset(input int high_periods);
        set_pins(1'b1, 1'b1);
        for (int period = 0; period < high_periods; period++)
            clock_with(period % 2 == 0, we);
        set_pins(1'b1, 1'b0);
    endtask

    // Periods until READY, with a write requested at each edge number given
    function automatic logic [WAKE_CYCLES:1] at_edges(input int first = 0, second = 0, third = 0,
                                                      fourth = 0, fifth = 0, sixth = 0);
        logic [WAKE_CYCLES:1] edges;

        edges = '0;
        foreach (edges[edge_number])
            edges[edge_number] = edge_number == first || edge_number == second || edge_number == third ||
                                 edge_number == fourth || edge_number == fifth || edge_number == sixth;
        return edges;
    endfunction

    task automatic wake_up_with_requests(input logic [WAKE_CYCLES:1] requests);
        for (int edge_number = 1; edge_number <= WAKE_CYCLES; edge_number++)
            clock_with(requests[edge_number], requests[edge_number] ? 1'b1 : we);
    endtask

    // ---------------------------------------------------------------- random mix
    int seed = SEED;

    function automatic int roll(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic random_mix(input int periods);
        logic next_cs, next_we;

        for (int index = 0; index < periods; index++) begin
            if (step == IDLE && !cs && model_ready && roll(1000) < 3) begin
                case (roll(3))
                    0:       reset_between_cycles(1'b0, 1 + roll(4));
                    1:       reset_between_cycles(1'b1, 1 + roll(4));
                    default: standby_without_reset(1 + roll(4));
                endcase
                continue;
            end

            next_cs = 1'b0;
            if (!cs) begin
                if (step == IDLE || step == 7) next_cs = roll(100) < 45;
                else                           next_cs = roll(100) < 10;
            end

            next_we = we;
            if (we_free() && roll(100) < 50) next_we = !we;
            clock_with(next_cs, next_we);
        end
    endtask

    // ---------------------------------------------------------------- sequences
    initial begin
        // power-up with the state unknown, then standby and the rail ramp
        idle_for(3);
        set_pins(1'b0, 1'b1);
        idle_for(4);
        set_pins(1'b0, 1'b0);
        idle_for(16);
        set_pins(1'b1, 1'b0);

        // A write requested during the count and at the edge where READY
        // rises is ignored. The first request that counts is two edges later.
        wake_up_with_requests(at_edges(1, 3, 100, 256, 510, WAKE_CYCLES));
        idle_for(1);
        access(1'b0);
        idle_for(3);

        // single accesses and every pair back to back
        access(1'b1);
        idle_for(2);
        access(1'b0);
        access(1'b0);
        access(1'b1);
        access(1'b1);
        access(1'b0);
        idle_for(1);

        // stray requests inside a cycle
        for (int stray_step = 1; stray_step <= 7; stray_step++) begin
            access(1'b0, stray_step);
            idle_for(1);
            access(1'b1, stray_step);
            idle_for(1);
        end

        // WE moving while idle launches nothing
        for (int index = 0; index < 6; index++) clock_with(1'b0, index % 2);
        access(1'b0);

        // clock held low between cycles
        idle_for(1);
        clock_running = 1'b0;
        #(20 * PERIOD);
        check();
        clock_running = 1'b1;
        access(1'b1);
        access(1'b0);

        // reset alone, then the first request that the count allows
        idle_for(2);
        reset_between_cycles(1'b0, 2);
        wake_up_with_requests(at_edges(3, 511));
        access(1'b1);
        access(1'b0);

        // standby between cycles
        idle_for(1);
        reset_between_cycles(1'b1, 8);
        wake_up_with_requests(at_edges());
        access(1'b0);

        // PD alone, raised in the last step of a cycle and between cycles
        access(1'b1);
        standby_without_reset(5);
        wake_up_with_requests(at_edges(1, 2, 300, WAKE_CYCLES));
        idle_for(1);
        access(1'b0);
        idle_for(2);
        standby_without_reset(1);
        wake_up_with_requests(at_edges(511));
        access(1'b1);
        access(1'b0);

        random_mix(RANDOM_PERIODS);
        while (step != IDLE) idle_for(1);
        idle_for(2);

        $display("sequencer_tb: %0d reads, %0d writes, %0d wake-ups, %0d requests ignored",
                 reads, writes, wake_ups, ignored_requests);
        $display("failures = %0d", failures);
        $display("cycles_checked = %0d", cycles_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A run that stalls ends without its figures
    initial begin
        #(100_000 * PERIOD);
        $display("sequencer_tb: time limit reached");
        $finish;
    end
endmodule
