// ==========================================================================
// sar_model.sv    real-number model of the SAR analog path
// ==========================================================================

`timescale 1ns / 1ps

module sar_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       trk,
    input  logic       park,
    input  logic       ckc,
    input  logic [6:0] en,
    input  logic [6:0] dir,
    output logic       comp_p,
    output logic       comp_n
);

    localparam int    TABLE_SIZE = 16;
    localparam real   BOLTZMANN  = 1.380649e-23;

    // ======================================================================
    // Parameters, ideal unless a file names them
    // ======================================================================

    real vrefp          = 1.4;
    real vrefn          = 0.4;
    real vcm            = 0.9;
    real temp_c         = 27.0;
    real ktc            = 0.0;      // 1 adds kT/C at the TRK fall
    real cunit_ff       = 50.0;
    real cbank_ff [7];              // measured bank capacitances, bank 0 first
    real ct_ff          = 50.0;
    real cp_ff          = 0.0;
    real unit_sigma_pct = 0.0;      // one unit's relative mismatch, 1 sigma
    real tau_dac_ns     = 0.0;
    real dac_delay_ns   = 0.0;      // driver's dead time before its plate moves
    real offset_mv      = 0.0;      // input at which the decision flips
    real noise_mv       = 0.0;
    real decide_ns      = 1.0;      // decision time without a table
    int  seed           = 1;

    // tracking time constant, held error and aperture against input, and
    // decision time against |Vd|
    real track_v  [TABLE_SIZE];
    real track_ns [TABLE_SIZE];
    real hold_v   [TABLE_SIZE];
    real hold_mv  [TABLE_SIZE];
    real aperture_v  [TABLE_SIZE];
    real aperture_ns [TABLE_SIZE];
    real decide_mv_table [TABLE_SIZE];
    real decide_ns_table [TABLE_SIZE];
    int  track_points    = 0;
    int  hold_points     = 0;
    int  aperture_points = 0;
    int  decide_points   = 0;

    // entries named in the file
    logic [TABLE_SIZE-1:0] track_v_given   = '0;
    logic [TABLE_SIZE-1:0] track_ns_given  = '0;
    logic [TABLE_SIZE-1:0] hold_v_given    = '0;
    logic [TABLE_SIZE-1:0] hold_mv_given   = '0;
    logic [TABLE_SIZE-1:0] aperture_v_given  = '0;
    logic [TABLE_SIZE-1:0] aperture_ns_given = '0;
    logic [TABLE_SIZE-1:0] decide_mv_given = '0;
    logic [TABLE_SIZE-1:0] decide_ns_given = '0;

    // ======================================================================
    // Parameter file
    // ======================================================================

    function automatic int table_index(string name, int index);
        if (index < 1 || index > TABLE_SIZE)
            $fatal(1, "sar_model: %s index out of 1 to %0d", name, TABLE_SIZE);
        return index - 1;
    endfunction

    function automatic void set_parameter(string name, real value);
        int index;
        if      (name == "vrefp")          vrefp          = value;
        else if (name == "vrefn")          vrefn          = value;
        else if (name == "vcm")            vcm            = value;
        else if (name == "temp_c")         temp_c         = value;
        else if (name == "ktc")            ktc            = value;
        else if (name == "cunit_ff")       cunit_ff       = value;
        else if (name == "cbank6_ff")      cbank_ff[6]    = value;
        else if (name == "cbank5_ff")      cbank_ff[5]    = value;
        else if (name == "cbank4_ff")      cbank_ff[4]    = value;
        else if (name == "cbank3_ff")      cbank_ff[3]    = value;
        else if (name == "cbank2_ff")      cbank_ff[2]    = value;
        else if (name == "cbank1_ff")      cbank_ff[1]    = value;
        else if (name == "cbank0_ff")      cbank_ff[0]    = value;
        else if (name == "ct_ff")          ct_ff          = value;
        else if (name == "cp_ff")          cp_ff          = value;
        else if (name == "unit_sigma_pct") unit_sigma_pct = value;
        else if (name == "tau_dac_ns")     tau_dac_ns     = value;
        else if (name == "dac_delay_ns")   dac_delay_ns   = value;
        else if (name == "offset_mv")      offset_mv      = value;
        else if (name == "noise_mv")       noise_mv       = value;
        else if (name == "decide_ns")      decide_ns      = value;
        else if (name == "seed")           seed           = int'(value);
        else if ($sscanf(name, "track_v_%d", index) == 1 && name == $sformatf("track_v_%0d", index)) begin
            track_v[table_index(name, index)] = value;
            track_v_given[index - 1] = 1'b1;
        end else if ($sscanf(name, "track_ns_%d", index) == 1 && name == $sformatf("track_ns_%0d", index)) begin
            track_ns[table_index(name, index)] = value;
            track_ns_given[index - 1] = 1'b1;
        end else if ($sscanf(name, "hold_v_%d", index) == 1 && name == $sformatf("hold_v_%0d", index)) begin
            hold_v[table_index(name, index)] = value;
            hold_v_given[index - 1] = 1'b1;
        end else if ($sscanf(name, "hold_mv_%d", index) == 1 && name == $sformatf("hold_mv_%0d", index)) begin
            hold_mv[table_index(name, index)] = value;
            hold_mv_given[index - 1] = 1'b1;
        end else if ($sscanf(name, "aperture_v_%d", index) == 1 && name == $sformatf("aperture_v_%0d", index)) begin
            aperture_v[table_index(name, index)] = value;
            aperture_v_given[index - 1] = 1'b1;
        end else if ($sscanf(name, "aperture_ns_%d", index) == 1 && name == $sformatf("aperture_ns_%0d", index)) begin
            aperture_ns[table_index(name, index)] = value;
            aperture_ns_given[index - 1] = 1'b1;
        end else if ($sscanf(name, "decide_mv_%d", index) == 1 && name == $sformatf("decide_mv_%0d", index)) begin
            decide_mv_table[table_index(name, index)] = value;
            decide_mv_given[index - 1] = 1'b1;
        end else if ($sscanf(name, "decide_ns_%d", index) == 1 && name == $sformatf("decide_ns_%0d", index)) begin
            decide_ns_table[table_index(name, index)] = value;
            decide_ns_given[index - 1] = 1'b1;
        end else
            $fatal(1, "sar_model: unknown parameter %s", name);
    endfunction

    task automatic read_parameters(string file_name);
        int    file;
        int    line_number;
        string text;
        string name;
        string rest;
        real   value;
        int    fields;

        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "sar_model: cannot open %s", file_name);
        line_number = 0;
        while (!$feof(file)) begin
            text = "";
            if ($fgets(text, file) == 0)
                break;
            line_number++;

            // blank lines and comments
            fields = $sscanf(text, "%s", name);
            if (fields < 1 || name.substr(0, 0) == "#")
                continue;

            // The name must be followed by " = value" and nothing else.
            rest = "";
            fields = $sscanf(text, "%s = %f %s", name, value, rest);
            if (fields != 2)
                $fatal(1, "sar_model: %s line %0d not read: %s", file_name, line_number, text);
            set_parameter(name, value);
        end
        $fclose(file);
    endtask

    // A table must name both columns from entry 1 on, without a gap, and
    // rise along its abscissa.
    function automatic int table_points(string name, logic [TABLE_SIZE-1:0] abscissa_given,
                                        logic [TABLE_SIZE-1:0] value_given);
        int points;
        points = $countones(abscissa_given);
        if (abscissa_given != value_given || abscissa_given != (TABLE_SIZE'(1) << points) - 1)
            $fatal(1, "sar_model: the %s table has a gap or a lone column", name);
        for (int k = 1; k < points; k++)
            if ((name == "track")    ? track_v[k] <= track_v[k - 1] :
                (name == "hold")     ? hold_v[k] <= hold_v[k - 1] :
                (name == "aperture") ? aperture_v[k] <= aperture_v[k - 1]
                                     : decide_mv_table[k] <= decide_mv_table[k - 1])
                $fatal(1, "sar_model: the %s table does not rise at entry %0d", name, k + 1);
        return points;
    endfunction

    // ======================================================================
    // Seeded draws
    // ======================================================================

    // Three streams, so that a change in one (more decisions, say) leaves
    // the mismatch draw of the array unchanged.
    int seed_mismatch;
    int seed_ktc;
    int seed_noise;

    localparam int MISMATCH = 0;
    localparam int KTC      = 1;
    localparam int NOISE    = 2;

    function automatic real uniform(int stream);
        int unsigned bits;
        case (stream)
            MISMATCH: bits = $random(seed_mismatch);
            KTC:      bits = $random(seed_ktc);
            default:  bits = $random(seed_noise);
        endcase
        return (real'(bits) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian(int stream);
        real u1;
        real u2;
        u1 = uniform(stream);
        u2 = uniform(stream);
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // ======================================================================
    // Tables
    // ======================================================================

    // track_v ascending; flat beyond both ends
    function automatic real tracking_tau(real vin);
        int k;
        if (track_points == 0)
            return 0.0;
        if (vin <= track_v[0])
            return track_ns[0];
        for (k = 1; k < track_points; k++)
            if (vin <= track_v[k])
                return track_ns[k - 1] + (track_ns[k] - track_ns[k - 1])
                       * (vin - track_v[k - 1]) / (track_v[k] - track_v[k - 1]);
        return track_ns[track_points - 1];
    endfunction

    // Held top plate less its input, in V. hold_v ascending; flat beyond
    // both ends.
    function automatic real held_error(real vin);
        int k;
        if (hold_points == 0)
            return 0.0;
        if (vin <= hold_v[0])
            return 1e-3 * hold_mv[0];
        for (k = 1; k < hold_points; k++)
            if (vin <= hold_v[k])
                return 1e-3 * (hold_mv[k - 1] + (hold_mv[k] - hold_mv[k - 1])
                               * (vin - hold_v[k - 1]) / (hold_v[k] - hold_v[k - 1]));
        return 1e-3 * hold_mv[hold_points - 1];
    endfunction

    // Time from the TRK fall to the opening of the switch, in ns. Negative
    // entries are refused. aperture_v ascending; flat beyond both ends.
    function automatic real aperture_delay(real vin);
        int k;
        if (aperture_points == 0)
            return 0.0;
        if (vin <= aperture_v[0])
            return aperture_ns[0];
        for (k = 1; k < aperture_points; k++)
            if (vin <= aperture_v[k])
                return aperture_ns[k - 1] + (aperture_ns[k] - aperture_ns[k - 1])
                       * (vin - aperture_v[k - 1]) / (aperture_v[k] - aperture_v[k - 1]);
        return aperture_ns[aperture_points - 1];
    endfunction

    // Interpolated in log |Vd|. Below the first point the first segment is
    // carried on, as an arbiter slows by a fixed time per decade of input
    // near balance.
    function automatic real decision_time(real vd_mv);
        real magnitude;
        real x;
        int  k;
        if (decide_points == 0)
            return decide_ns;
        magnitude = (vd_mv < 0.0) ? -vd_mv : vd_mv;
        if (magnitude < 1e-9)
            magnitude = 1e-9;
        x = $ln(magnitude);
        if (decide_points == 1 || magnitude >= decide_mv_table[decide_points - 1])
            return decide_ns_table[decide_points - 1];
        for (k = 1; k < decide_points; k++)
            if (magnitude <= decide_mv_table[k] || k == decide_points - 1)
                return decide_ns_table[k - 1] + (decide_ns_table[k] - decide_ns_table[k - 1])
                       * (x - $ln(decide_mv_table[k - 1]))
                       / ($ln(decide_mv_table[k]) - $ln(decide_mv_table[k - 1]));
        return decide_ns_table[decide_points - 1];
    endfunction

    // ======================================================================
    // Capacitor arrays
    // ======================================================================

    // Bank capacitance, P side then N side, with each unit drawn on its own.
    // unit_sigma_pct follows the MC_MM_SWITCH term of czero in the kit's
    // sky130_fd_pr__cap_mim_m3_1.model.spice, 2.8 % over the square root of
    // the unit's area in um^2.
    real cbank_p [7];
    real cbank_n [7];
    real ct_p;
    real ct_n;
    real ctotal_p;
    real ctotal_n;

    function automatic real drawn_bank(real bank_ff);
        int  units;
        int  unit;
        real total;
        units = int'(bank_ff / cunit_ff);
        if (units < 1)
            units = 1;
        total = 0.0;
        for (unit = 0; unit < units; unit++)
            total += bank_ff / units * (1.0 + 0.01 * unit_sigma_pct * gaussian(MISMATCH));
        return total;
    endfunction

    task automatic draw_arrays();
        int  k;
        real ct_sigma;
        for (k = 0; k < 7; k++) begin
            cbank_p[k] = drawn_bank(cbank_ff[k]);
            cbank_n[k] = drawn_bank(cbank_ff[k]);
        end

        // Ct is smaller than a unit, so its relative mismatch is larger.
        ct_sigma = 0.01 * unit_sigma_pct * $sqrt(cunit_ff / ct_ff);
        ct_p = ct_ff * (1.0 + ct_sigma * gaussian(MISMATCH));
        ct_n = ct_ff * (1.0 + ct_sigma * gaussian(MISMATCH));

        ctotal_p = ct_p + cp_ff;
        ctotal_n = ct_n + cp_ff;
        for (k = 0; k < 7; k++) begin
            ctotal_p += cbank_p[k];
            ctotal_n += cbank_n[k];
        end
    endtask

    // ======================================================================
    // Bottom plates, exponential settling after each driver change
    // ======================================================================

    real bottom_from_p [7];
    real bottom_to_p   [7];
    real bottom_from_n [7];
    real bottom_to_n   [7];
    real bottom_time   [7];

    function automatic real settled(real from, real to, real since);
        if (tau_dac_ns <= 0.0)
            return to;
        return to + (from - to) * $exp(-since / tau_dac_ns);
    endfunction

    function automatic real bottom_p(int k);
        return settled(bottom_from_p[k], bottom_to_p[k], $realtime - bottom_time[k]);
    endfunction

    function automatic real bottom_n(int k);
        return settled(bottom_from_n[k], bottom_to_n[k], $realtime - bottom_time[k]);
    endfunction

    // The drivers' break-before-make delay is carried as a transport delay.
    logic [6:0] en_late  = 7'd0;
    logic [6:0] dir_late = 7'd0;

    always @(en or dir) begin
        en_late  <= #(dac_delay_ns) en;
        dir_late <= #(dac_delay_ns) dir;
    end

    // P side: DIR high selects VREFN. The N side's DIR is inverted.
    // Power-down bottom plates are not modelled, because the top plates
    // track their inputs until PARK has fallen again.
    always @(en_late or dir_late) begin
        for (int k = 0; k < 7; k++) begin
            real target_p;
            real target_n;
            target_p = (en_late[k] !== 1'b1) ? vcm : (dir_late[k] ? vrefn : vrefp);
            target_n = (en_late[k] !== 1'b1) ? vcm : (dir_late[k] ? vrefp : vrefn);
            if (target_p != bottom_to_p[k]) begin
                bottom_from_p[k] = bottom_p(k);
                bottom_from_n[k] = bottom_n(k);
                bottom_time[k]   = $realtime;
                bottom_to_p[k]   = target_p;
                bottom_to_n[k]   = target_n;
            end
        end
    end

    // ======================================================================
    // Samplers
    // ======================================================================

    // Each top plate follows its input through a first-order RC whose time
    // constant is read at the input level. The input is taken as held
    // between its changes, so each step is exact for the staircase that a
    // testbench drives. Each side opens its switch on its own, one aperture
    // delay after the TRK fall.
    real  sample_p;
    real  sample_n;
    real  held_p;
    real  held_n;
    real  last_change;
    logic tracking_p = 1'b0;
    logic tracking_n = 1'b0;

    function automatic real tracked(real from, real vin, real since);
        real tau;
        if (since <= 0.0)
            return from;
        tau = tracking_tau(vin);
        if (tau <= 0.0)
            return vin;
        return vin + (from - vin) * $exp(-since / tau);
    endfunction

    task automatic advance();
        if (tracking_p)
            sample_p = tracked(sample_p, held_p, $realtime - last_change);
        if (tracking_n)
            sample_n = tracked(sample_n, held_n, $realtime - last_change);
        held_p      = vinp;
        held_n      = vinn;
        last_change = $realtime;
    endtask

    always @(vinp or vinn)
        advance();

    always @(posedge trk) begin
        advance();
        tracking_p = 1'b1;
        tracking_n = 1'b1;
    end

    // Channel charge of the opening switch, read from a block run as the
    // held error at each input level, then kT/C of the whole top plate. The
    // two kT/C draws are taken at the TRK fall, P side first, so the draw
    // order does not depend on which switch opens first.
    real ktc_p;
    real ktc_n;

    task automatic open_p();
        advance();
        tracking_p = 1'b0;
        sample_p += held_error(sample_p) + ktc_p;
    endtask

    task automatic open_n();
        advance();
        tracking_n = 1'b0;
        sample_n += held_error(sample_n) + ktc_n;
    endtask

    always @(negedge trk) begin
        real delay_p;
        real delay_n;
        advance();
        ktc_p = 0.0;
        ktc_n = 0.0;
        if (ktc > 0.0) begin
            ktc_p = $sqrt(BOLTZMANN * (temp_c + 273.15) / (ctotal_p * 1e-15)) * gaussian(KTC);
            ktc_n = $sqrt(BOLTZMANN * (temp_c + 273.15) / (ctotal_n * 1e-15)) * gaussian(KTC);
        end
        delay_p = aperture_delay(held_p);
        delay_n = aperture_delay(held_n);
        if (delay_p <= 0.0)
            open_p();
        if (delay_n <= 0.0)
            open_n();
        fork
            if (delay_p > 0.0) begin
                #(delay_p);
                open_p();
            end
            if (delay_n > 0.0) begin
                #(delay_n);
                open_n();
            end
        join_none
    end

    // ======================================================================
    // Top plates
    // ======================================================================

    // Held charge with the bottom plates moved from VCM. Ct and Cp keep
    // their bottom at AVSS, so they scale the steps but not the sample.
    function automatic real top_difference();
        real top_p;
        real top_n;
        top_p = sample_p;
        top_n = sample_n;
        for (int k = 0; k < 7; k++) begin
            top_p += cbank_p[k] * (bottom_p(k) - vcm) / ctotal_p;
            top_n += cbank_n[k] * (bottom_n(k) - vcm) / ctotal_n;
        end
        return top_p - top_n;
    endfunction

    // ======================================================================
    // Comparator
    // ======================================================================

    // The input is read at the CKC rise. A decision that would come after
    // CKC falls is dropped, so the controller sees both outputs low, as it
    // does from an undecided comparator.
    real vd_mv;
    real t_decide;

    always @(posedge ckc) begin
        vd_mv = 1e3 * top_difference() - offset_mv;
        if (noise_mv > 0.0)
            vd_mv += noise_mv * gaussian(NOISE);
        t_decide = decision_time(vd_mv);
    end

    always @(posedge ckc) begin : decide
        #0;
        #((t_decide > 0.0) ? t_decide : 0.0);
        if (ckc && !park) begin
            comp_p = vd_mv > 0.0;
            comp_n = vd_mv <= 0.0;
        end
    end

    // The outputs return low 1 ns after CKC falls, as the filter resets, so
    // the controller's capture at the same edge sees the decision.
    always @(negedge ckc) begin
        disable decide;
        #1;
        if (!ckc) begin
            comp_p = 1'b0;
            comp_n = 1'b0;
        end
    end

    always @(posedge park) begin
        comp_p = 1'b0;
        comp_n = 1'b0;
    end

    // ======================================================================
    // Start
    // ======================================================================

    initial begin
        string file_name;

        comp_p = 1'b0;
        comp_n = 1'b0;
        for (int k = 0; k < 7; k++)
            cbank_ff[k] = cunit_ff * (1 << k);

        if ($value$plusargs("model_params=%s", file_name)) begin
            read_parameters(file_name);
            track_points  = table_points("track", track_v_given, track_ns_given);
            hold_points   = table_points("hold", hold_v_given, hold_mv_given);
            aperture_points = table_points("aperture", aperture_v_given, aperture_ns_given);
            decide_points = table_points("decide", decide_mv_given, decide_ns_given);
            for (int k = 0; k < aperture_points; k++)
                if (aperture_ns[k] < 0.0)
                    $fatal(1, "sar_model: aperture_ns_%0d is negative", k + 1);
        end

        seed_mismatch = seed;
        seed_ktc      = seed + 1000003;
        seed_noise    = seed + 2000003;
        draw_arrays();

        for (int k = 0; k < 7; k++) begin
            bottom_from_p[k] = vcm;
            bottom_to_p[k]   = vcm;
            bottom_from_n[k] = vcm;
            bottom_to_n[k]   = vcm;
            bottom_time[k]   = 0.0;
        end
        sample_p    = vinp;
        sample_n    = vinn;
        held_p      = vinp;
        held_n      = vinn;
        last_change = 0.0;
    end

endmodule
