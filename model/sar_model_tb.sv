// ==========================================================================
// sar_model_tb.sv    controller and model, one code per EOC
// ==========================================================================

`timescale 1ns / 1ps

module sar_model_tb;

    // The half period is a whole number of picoseconds, so the sine below
    // stays coherent with the conversions over a long record.
    localparam real HALF_PERIOD_NS = 83.333;
    localparam real PERIOD_NS      = 2.0 * HALF_PERIOD_NS;

    // ======================================================================
    // Run settings from plusargs
    // ======================================================================

    // +input=dc    +levels=FILE, one differential input in V a line, each
    //              held for +repeat conversions
    // +input=sine  +amplitude (V, differential peak), +cycles in +samples
    //              conversions, +phase (rad)
    // +input=ramp  +from and +to (V differential) over +samples conversions
    localparam int DC   = 0;
    localparam int SINE = 1;
    localparam int RAMP = 2;

    int    input_kind  = DC;
    string levels_file = "";
    string codes_file  = "codes.txt";
    string held_file   = "";
    int    samples     = 0;
    int    repeat_dc   = 1;
    int    sine_cycles = 1;
    real   amplitude   = 0.0;
    real   phase       = 0.0;
    real   ramp_from   = -1.0;
    real   ramp_to     = 1.0;
    real   vcm         = 0.9;
    real   step_ns     = 0.5;
    real   coarse_ns   = 10.0;
    real   window_ns   = 150.0;
    real   after_ns    = 10.0;

    real   levels [$];

    // ======================================================================
    // Controller and model
    // ======================================================================

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       pd = 1'b0;
    logic       comp_p;
    logic       comp_n;
    logic       trk;
    logic       park;
    logic       ckc;
    logic [6:0] en;
    logic [6:0] dir;
    logic [7:0] d;
    logic       eoc;
    real        vinp;
    real        vinn;

    sar_ctrl controller (
        .clk    (clk),
        .start  (start),
        .pd     (pd),
        .comp_p (comp_p),
        .comp_n (comp_n),
        .trk    (trk),
        .park   (park),
        .ckc    (ckc),
        .en     (en),
        .dir    (dir),
        .d      (d),
        .eoc    (eoc)
    );

    sar_model analog (
        .vinp   (vinp),
        .vinn   (vinn),
        .trk    (trk),
        .park   (park),
        .ckc    (ckc),
        .en     (en),
        .dir    (dir),
        .comp_p (comp_p),
        .comp_n (comp_n)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    // ======================================================================
    // Input
    // ======================================================================

    int  conversion = 0;
    real t_first    = 0.0;

    // Sine and ramp run on the conversion period from the first TRK fall,
    // so sample n sits at phase 2 pi cycles n / samples.
    function automatic real differential(real t);
        real position;
        position = (t - t_first) / (12.0 * PERIOD_NS);
        case (input_kind)
            SINE: return amplitude * $sin(2.0 * 3.14159265358979 * sine_cycles * position / samples + phase);
            RAMP: return ramp_from + (ramp_to - ramp_from) * position / samples;
            default: return levels[conversion / repeat_dc];
        endcase
    endfunction

    // The input is stepped finely from window_ns before each sampling
    // instant to after_ns past it, where a switch may still be open, and
    // coarsely elsewhere. The model holds the input between steps, and the
    // tracking before the window is forgotten long before TRK falls.
    function automatic real next_step(real t);
        real period;
        real to_sample;
        if (t_first <= 0.0)
            return step_ns;
        period    = 12.0 * PERIOD_NS;
        to_sample = t_first - t;
        if (to_sample < 0.0)
            to_sample += period * ($floor(-to_sample / period) + 1.0);
        if (to_sample <= window_ns + step_ns || period - to_sample < after_ns)
            return step_ns;
        return (to_sample - window_ns < coarse_ns) ? to_sample - window_ns : coarse_ns;
    endfunction

    always begin
        real vd;
        vd   = (input_kind == DC && conversion / repeat_dc >= levels.size()) ? 0.0 : differential($realtime);
        vinp = vcm + vd / 2.0;
        vinn = vcm - vd / 2.0;
        #(next_step($realtime));
    end

    // ======================================================================
    // Codes
    // ======================================================================

    int codes;
    int held = 0;

    always @(posedge clk)
        if (eoc) begin
            $fdisplay(codes, "%0d", d);
            conversion++;
        end

    // +held=FILE: the held top-plate difference 40 ns after each TRK fall,
    // once both switches have opened, in V
    always @(negedge trk)
        if (held != 0) begin
            #40;
            $fdisplay(held, "%.9f", analog.sample_p - analog.sample_n);
        end

    // ======================================================================
    // Run
    // ======================================================================

    task automatic read_levels();
        int    file;
        int    line_number;
        string text;
        string word;
        real   value;
        string rest;
        file = $fopen(levels_file, "r");
        if (file == 0)
            $fatal(1, "sar_model_tb: cannot open %s", levels_file);
        line_number = 0;
        while (!$feof(file)) begin
            text = "";
            if ($fgets(text, file) == 0)
                break;
            line_number++;
            if ($sscanf(text, "%s", word) < 1 || word.substr(0, 0) == "#")
                continue;
            rest = "";
            if ($sscanf(text, "%f %s", value, rest) != 1)
                $fatal(1, "sar_model_tb: %s line %0d not read: %s", levels_file, line_number, text);
            levels.push_back(value);
        end
        $fclose(file);
    endtask

    initial begin
        int    limit;
        string kind_name;

        kind_name = "dc";
        void'($value$plusargs("input=%s", kind_name));
        void'($value$plusargs("levels=%s", levels_file));
        void'($value$plusargs("codes=%s", codes_file));
        void'($value$plusargs("held=%s", held_file));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("repeat=%d", repeat_dc));
        void'($value$plusargs("cycles=%d", sine_cycles));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("from=%f", ramp_from));
        void'($value$plusargs("to=%f", ramp_to));
        void'($value$plusargs("vcm=%f", vcm));
        void'($value$plusargs("step_ns=%f", step_ns));
        void'($value$plusargs("coarse_ns=%f", coarse_ns));
        void'($value$plusargs("window_ns=%f", window_ns));
        void'($value$plusargs("after_ns=%f", after_ns));

        if (kind_name == "dc") begin
                input_kind = DC;
                read_levels();
                if (levels.size() == 0)
                    $fatal(1, "sar_model_tb: no levels in %s", levels_file);
                if (repeat_dc < 1)
                    $fatal(1, "sar_model_tb: repeat must be at least 1");
                samples = levels.size() * repeat_dc;
        end else if (kind_name == "sine" || kind_name == "ramp") begin
                input_kind = (kind_name == "sine") ? SINE : RAMP;
                if (samples < 1)
                    $fatal(1, "sar_model_tb: +samples is needed for %s", kind_name);
        end else
                $fatal(1, "sar_model_tb: unknown input %s", kind_name);

        codes = $fopen(codes_file, "w");
        if (codes == 0)
            $fatal(1, "sar_model_tb: cannot write %s", codes_file);
        if (held_file != "") begin
            held = $fopen(held_file, "w");
            if (held == 0)
                $fatal(1, "sar_model_tb: cannot write %s", held_file);
        end

        // PD pulsed from 1 ns to 30 ns, START raised at 450 ns and held.
        // PD rises after time 0, so the controller's reset sees an edge.
        #1  pd = 1'b1;
        #29 pd = 1'b0;
        #420 start = 1'b1;

        // START is sampled at the next rising edge, and TRK falls at the
        // falling edge of cycle 2.
        @(posedge clk);
        t_first = $realtime + 2.5 * PERIOD_NS;

        limit = 12 * (samples + 4);
        repeat (limit) begin
            @(posedge clk);
            if (conversion >= samples)
                break;
        end
        if (conversion < samples)
            $fatal(1, "sar_model_tb: %0d of %0d codes after %0d cycles", conversion, samples, limit);
        $fclose(codes);
        if (held != 0)
            $fclose(held);
        $finish;
    end

endmodule
