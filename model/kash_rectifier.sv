// Real-number model of the Kash rectifier core: DC vout and vmid against link amplitude and load.
// We step each cell through one link period with lo and hi held and its inputs on their coupling
// capacitors, using the device currents of doc/drain_current.rst, and tabulate the charge it passes
// up against its own voltage. Cell 2 must pass the load's charge and cell 1 that charge plus the
// vmid junctions', which sets both outputs. The tables are rebuilt only when the amplitude changes.
`timescale 1ns/1ps

module kash_rectifier (
    input  real amplitude_v,
    input  real load_ohm,
    output real vout_v,
    output real vmid_v
);

    parameter integer STEPS = 64;
    localparam integer MAX_POINTS = 64;
    localparam integer MAX_JUNCTIONS = 8;
    parameter integer WARM_PERIODS = 2;
    localparam integer COLD_PERIODS = 12;
    parameter integer POINTS_PER_AMPLITUDE = 14;
    localparam real PI = 3.14159265358979;

    // parameters, from the file
    real thermal, link_frequency, source_resistance;
    real p_specific, p_onset, p_slope, p_slope_voltage, p_sigma, p_dibl_voltage;
    real p_junction, p_junction_n, p_conductance, p_input_junction;
    real n_specific, n_threshold, n_gate_slope, n_sigma, n_junction, n_junction_n, n_conductance;
    real coupling [0:1][0:1];
    real parasitic [0:1][0:1];
    integer junction_count;
    integer junction_anode [0:MAX_JUNCTIONS-1];
    integer junction_cathode [0:MAX_JUNCTIONS-1];
    real junction_current [0:MAX_JUNCTIONS-1];
    real junction_n [0:MAX_JUNCTIONS-1];
    real junction_conductance [0:MAX_JUNCTIONS-1];
    reg loaded = 0;
    integer load_errors;
    string parameter_path;

    // charge tables, one for each cell
    real table_voltage [0:MAX_POINTS-1];
    real table_charge [0:1][0:MAX_POINTS-1];
    integer table_points;
    real table_amplitude = -1.0;

    // Parameter file

    task automatic set_parameter(input string name, input real value);
        if (name == "thermal_voltage") thermal = value;
        else if (name == "link_frequency") link_frequency = value;
        else if (name == "source_resistance") source_resistance = value;
        else if (name == "pmos_specific_current") p_specific = value;
        else if (name == "pmos_onset_voltage") p_onset = value;
        else if (name == "pmos_slope") p_slope = value;
        else if (name == "pmos_slope_voltage") p_slope_voltage = value;
        else if (name == "pmos_sigma") p_sigma = value;
        else if (name == "pmos_dibl_voltage") p_dibl_voltage = value;
        else if (name == "pmos_junction_current") p_junction = value;
        else if (name == "pmos_junction_n") p_junction_n = value;
        else if (name == "pmos_junction_conductance") p_conductance = value;
        else if (name == "pmos_input_junction_current") p_input_junction = value;
        else if (name == "nmos_specific_current") n_specific = value;
        else if (name == "nmos_threshold") n_threshold = value;
        else if (name == "nmos_gate_slope") n_gate_slope = value;
        else if (name == "nmos_sigma") n_sigma = value;
        else if (name == "nmos_junction_current") n_junction = value;
        else if (name == "nmos_junction_n") n_junction_n = value;
        else if (name == "nmos_junction_conductance") n_conductance = value;
        else if (name == "cell1_p_coupling") coupling[0][0] = value;
        else if (name == "cell1_n_coupling") coupling[0][1] = value;
        else if (name == "cell2_p_coupling") coupling[1][0] = value;
        else if (name == "cell2_n_coupling") coupling[1][1] = value;
        else if (name == "cell1_p_parasitic") parasitic[0][0] = value;
        else if (name == "cell1_n_parasitic") parasitic[0][1] = value;
        else if (name == "cell2_p_parasitic") parasitic[1][0] = value;
        else if (name == "cell2_n_parasitic") parasitic[1][1] = value;
        else begin
            $display("kash_rectifier: unknown parameter %s in %s", name, parameter_path);
            load_errors = load_errors + 1;
        end
    endtask

    task automatic load_parameters;
        integer file, count, settings;
        reg [8*256-1:0] line;
        string name;
        real value, cathode, saturation, ideality, conductance;
        string rest;
        if (!$value$plusargs("kash_params=%s", parameter_path))
            parameter_path = "model/kash_params_tt.txt";
        file = $fopen(parameter_path, "r");
        if (file == 0) begin
            $display("kash_rectifier: FATAL no parameter file at %s", parameter_path);
            $fatal(1);
        end
        load_errors = 0;
        settings = 0;
        junction_count = 0;
        thermal = 0.0;
        while (!$feof(file)) begin
            count = $fgets(line, file);
            if (count > 0) begin
                count = $sscanf(line, "%s", name);
                if (count < 1 || name[0] == "#")
                    count = 0;
                else if (name == "junction") begin
                    count = $sscanf(line, "%s %f %f %f %f %f%s", name, value, cathode, saturation, ideality,
                                    conductance, rest);
                    if (count != 6 || junction_count == MAX_JUNCTIONS) begin
                        $display("kash_rectifier: unreadable line in %s: %0s", parameter_path, line);
                        load_errors = load_errors + 1;
                    end else begin
                        junction_anode[junction_count] = $rtoi(value);
                        junction_cathode[junction_count] = $rtoi(cathode);
                        junction_current[junction_count] = saturation;
                        junction_n[junction_count] = ideality;
                        junction_conductance[junction_count] = conductance;
                        junction_count = junction_count + 1;
                    end
                end else if ($sscanf(line, "%s %f%s", name, value, rest) == 2) begin
                    set_parameter(name, value);
                    settings = settings + 1;
                end else begin
                    $display("kash_rectifier: unreadable line in %s: %0s", parameter_path, line);
                    load_errors = load_errors + 1;
                end
            end
        end
        $fclose(file);
        if (load_errors != 0 || settings != 28 || thermal <= 0.0) begin
            $display("kash_rectifier: FATAL parameter file %s is incomplete or garbled", parameter_path);
            $fatal(1);
        end
        loaded = 1;
    endtask

    // Device currents

    function automatic real softplus(input real x);
        if (x > 40.0) softplus = x;
        else if (x < -40.0) softplus = $exp(x);
        else softplus = $ln(1.0 + $exp(x));
    endfunction

    function automatic real logistic(input real x);
        if (x < -40.0) logistic = $exp(x);
        else logistic = 1.0 / (1.0 + $exp(-x));
    endfunction

    // EKV interpolation ln^2(1 + e^(x/2)) and its slope
    real interpolation_slope;
    function automatic real interpolation(input real x);
        real root;
        root = softplus(x / 2.0);
        interpolation_slope = root * logistic(x / 2.0);
        interpolation = root * root;
    endfunction

    function automatic real limited_exp(input real x);
        limited_exp = $exp(x > 80.0 ? 80.0 : x);
    endfunction

    // junction current in its forward bias, and its slope
    real diode_slope;
    function automatic real diode(input real bias, input real saturation, input real ideality,
                                  input real conductance);
        real growth;
        growth = limited_exp(bias / (ideality * thermal));
        diode_slope = saturation * growth / (ideality * thermal) + conductance;
        diode = saturation * (growth - 1.0) + conductance * bias;
    endfunction

    // PMOS terminal bias through its growing slope factor
    real pinch_slope;
    function automatic real pinch(input real bias);
        real clipped;
        if (p_slope_voltage <= 0.0) begin
            pinch_slope = 1.0 / p_slope;
            pinch = bias / p_slope;
        end else begin
            clipped = bias < -0.9 * p_slope_voltage ? -0.9 * p_slope_voltage : bias;
            pinch_slope = 1.0 / (p_slope * (1.0 + clipped / p_slope_voltage));
            pinch = p_slope_voltage * $ln(1.0 + clipped / p_slope_voltage) / p_slope;
        end
    endfunction

    // PMOS channel from input to hi, both from the well, and its slope in the input
    real channel_slope;
    function automatic real pmos_channel(input real v_input, input real v_hi);
        real drop, lowering, lowering_slope, input_term, hi_term, input_slope, input_pinch;
        drop = v_input - v_hi;
        if (p_dibl_voltage <= 0.0) begin
            lowering = p_sigma * (drop < 0.0 ? -drop : drop);
            lowering_slope = drop < 0.0 ? -p_sigma : p_sigma;
        end else begin
            lowering_slope = p_sigma * $exp(-(drop < 0.0 ? -drop : drop) / p_dibl_voltage);
            lowering = p_sigma * p_dibl_voltage - p_dibl_voltage * lowering_slope;
            if (drop < 0.0) lowering_slope = -lowering_slope;
        end
        input_pinch = pinch(v_input);
        input_term = interpolation((input_pinch - p_onset + lowering) / thermal);
        input_slope = interpolation_slope * (pinch_slope + lowering_slope);
        hi_term = interpolation((pinch(v_hi) - p_onset + lowering) / thermal);
        channel_slope = p_specific * (input_slope - interpolation_slope * lowering_slope) / thermal;
        pmos_channel = p_specific * (input_term - hi_term);
    endfunction

    // NMOS current from lo into its drain, both from lo, and its slope in the drain
    real clamp_slope;
    function automatic real nmos_clamp(input real v_gate, input real v_input);
        real drive, lowering, sign, source_term, source_slope, drain_term, junction;
        drive = (v_gate - n_threshold) / n_gate_slope;
        sign = v_input < 0.0 ? -1.0 : 1.0;
        lowering = n_sigma * sign * v_input;
        source_term = interpolation((drive - v_input + lowering) / thermal);
        source_slope = interpolation_slope * (n_sigma * sign - 1.0);
        drain_term = interpolation((drive + lowering) / thermal);
        junction = diode(-v_input, n_junction, n_junction_n, n_conductance);
        clamp_slope = n_specific * (source_slope - interpolation_slope * n_sigma * sign) / thermal - diode_slope;
        nmos_clamp = n_specific * (source_term - drain_term) + junction;
    endfunction

    // One cell input: the current it sends into the devices, with its slope, and what of it reaches
    // hi and leaves lo. The other input is the gate and well of this side's devices, and this
    // input is the well of the other side's PMOS. Voltages are from lo.
    real node_slope, node_to_hi, node_from_lo;
    function automatic real node_current(input real own, input real other, input real hi);
        real channel, slope, input_junction, clamp, other_hi_junction, other_input_junction;
        channel = pmos_channel(own - other, hi - other);
        slope = channel_slope;
        input_junction = diode(own - other, p_input_junction, p_junction_n, p_conductance);
        slope = slope + diode_slope;
        clamp = nmos_clamp(other, own);
        slope = slope - clamp_slope;
        other_hi_junction = diode(hi - own, p_junction, p_junction_n, p_conductance);
        slope = slope + diode_slope;
        other_input_junction = diode(other - own, p_input_junction, p_junction_n, p_conductance);
        slope = slope + diode_slope;
        node_slope = slope;
        node_to_hi = channel - diode(hi - other, p_junction, p_junction_n, p_conductance);
        node_from_lo = clamp;
        node_current = channel + input_junction - clamp - other_hi_junction - other_input_junction;
    endfunction

    // One link period

    // Inputs carry over from one period to the next, so a cell starts near its steady state.
    real state_p [0:1];
    real state_n [0:1];
    real charge_to_hi, charge_from_lo;

    task automatic link_period(input integer stage, input real amplitude, input real hi);
        real period, step, phase, drive, total_p, total_n, cap_p, cap_n;
        real x_p, x_n, start_p, start_n, link_p, link_n, last_link_p, last_link_n;
        real out_p, out_n, last_out_p, last_out_n, residual;
        real hi_p, hi_n, lo_p, lo_n, last_hi, last_lo;
        integer k, sweep;
        period = 1.0 / link_frequency;
        step = period / STEPS;
        cap_p = coupling[stage][0];
        cap_n = coupling[stage][1];
        total_p = cap_p + parasitic[stage][0];
        total_n = cap_n + parasitic[stage][1];
        x_p = state_p[stage];
        x_n = state_n[stage];

        last_out_p = node_current(x_p, x_n, hi);
        hi_p = node_to_hi;
        lo_p = node_from_lo;
        last_out_n = node_current(x_n, x_p, hi);
        last_hi = hi_p + node_to_hi;
        last_lo = lo_p + node_from_lo;
        last_link_p = -2.0 * source_resistance * last_out_p;
        last_link_n = -2.0 * source_resistance * last_out_n;
        charge_to_hi = 0.0;
        charge_from_lo = 0.0;

        // Trapezoidal steps. Both cells draw about the same current through the source
        // resistance, so each sees twice its own drop there.
        for (k = 1; k <= STEPS; k = k + 1) begin
            phase = 2.0 * PI * k / STEPS;
            drive = amplitude * $sin(phase);
            link_p = drive - 2.0 * source_resistance * last_out_p;
            link_n = -drive - 2.0 * source_resistance * last_out_n;
            start_p = x_p;
            start_n = x_n;
            for (sweep = 0; sweep < 2; sweep = sweep + 1) begin
                out_p = node_current(x_p, x_n, hi);
                hi_p = node_to_hi;
                lo_p = node_from_lo;
                residual = total_p * (x_p - start_p) - cap_p * (link_p - last_link_p)
                         + 0.5 * step * (out_p + last_out_p);
                x_p = x_p - residual / (total_p + 0.5 * step * node_slope);
                out_n = node_current(x_n, x_p, hi);
                hi_n = node_to_hi;
                lo_n = node_from_lo;
                residual = total_n * (x_n - start_n) - cap_n * (link_n - last_link_n)
                         + 0.5 * step * (out_n + last_out_n);
                x_n = x_n - residual / (total_n + 0.5 * step * node_slope);
            end
            charge_to_hi = charge_to_hi + 0.5 * step * (hi_p + hi_n + last_hi);
            charge_from_lo = charge_from_lo + 0.5 * step * (lo_p + lo_n + last_lo);
            last_hi = hi_p + hi_n;
            last_lo = lo_p + lo_n;
            last_out_p = out_p;
            last_out_n = out_n;
            last_link_p = link_p;
            last_link_n = link_n;
        end
        state_p[stage] = x_p;
        state_n[stage] = x_n;
    endtask

    // Charge tables

    function automatic integer same_cells(input integer dummy);
        same_cells = coupling[0][0] == coupling[1][0] && coupling[0][1] == coupling[1][1]
                  && parasitic[0][0] == parasitic[1][0] && parasitic[0][1] == parasitic[1][1];
    endfunction

    task automatic build_tables(input real amplitude);
        integer stage, point, periods, stages;
        real spacing, charge;
        spacing = amplitude / POINTS_PER_AMPLITUDE;
        stages = same_cells(0) ? 1 : 2;
        table_points = 0;
        for (stage = 0; stage < 2; stage = stage + 1) begin
            state_p[stage] = 0.0;
            state_n[stage] = 0.0;
        end
        for (point = 0; point < MAX_POINTS; point = point + 1) begin
            table_voltage[point] = point * spacing;
            for (stage = 0; stage < stages; stage = stage + 1) begin
                for (periods = 0; periods < (point == 0 ? COLD_PERIODS : WARM_PERIODS); periods = periods + 1)
                    link_period(stage, amplitude, table_voltage[point]);
                table_charge[stage][point] = 0.5 * (charge_to_hi + charge_from_lo);
            end
            if (stages == 1) table_charge[1][point] = table_charge[0][point];
            table_points = point + 1;
            if (table_charge[0][point] < 0.0 && table_charge[1][point] < 0.0) point = MAX_POINTS;
        end
        table_amplitude = amplitude;
    endtask

    // Voltage across a cell that passes the given charge a period, by linear interpolation.
    // At the last point the cell already passes less than its reverse charge, so that point
    // bounds it.
    function automatic real cell_voltage(input integer stage, input real charge);
        integer point;
        real fraction;
        cell_voltage = table_voltage[table_points - 1];
        if (charge >= table_charge[stage][0]) cell_voltage = 0.0;
        else begin
            for (point = 1; point < table_points; point = point + 1) begin
                if (charge >= table_charge[stage][point] && charge < table_charge[stage][point - 1]) begin
                    fraction = (table_charge[stage][point - 1] - charge)
                             / (table_charge[stage][point - 1] - table_charge[stage][point]);
                    cell_voltage = table_voltage[point - 1] + fraction * (table_voltage[point] - table_voltage[point - 1]);
                    point = table_points;
                end
            end
        end
    endfunction

    // Well junctions, current into a node (0 vss, 1 vmid, 2 vout)
    function automatic real junctions_into(input integer node, input real vmid, input real vout);
        integer index;
        real volts [0:2];
        real current;
        volts[0] = 0.0;
        volts[1] = vmid;
        volts[2] = vout;
        junctions_into = 0.0;
        for (index = 0; index < junction_count; index = index + 1) begin
            current = diode(volts[junction_anode[index]] - volts[junction_cathode[index]], junction_current[index],
                            junction_n[index], junction_conductance[index]);
            if (junction_cathode[index] == node) junctions_into = junctions_into + current;
            if (junction_anode[index] == node) junctions_into = junctions_into - current;
        end
    endfunction

    // Balance

    // For a trial vout, cell 2 sets vmid from the load and vout junction charge, and cell 1
    // must then carry that charge and the vmid junctions' across vmid. The residual is the
    // voltage cell 1 needs less the vmid it was given.
    real trial_vmid;
    function automatic real balance(input real vout);
        real period, load_current, upper_charge, lower_charge;
        period = 1.0 / link_frequency;
        load_current = load_ohm > 0.0 ? vout / load_ohm : 0.0;
        upper_charge = period * (load_current - junctions_into(2, trial_vmid, vout));
        trial_vmid = vout - cell_voltage(1, upper_charge);
        lower_charge = upper_charge - period * junctions_into(1, trial_vmid, vout);
        balance = cell_voltage(0, lower_charge) - trial_vmid;
    endfunction

    task automatic find_outputs;
        real low, high, middle;
        integer k;
        if (!loaded) load_parameters;
        if (amplitude_v <= 0.0) begin
            vout_v = 0.0;
            vmid_v = 0.0;
        end else begin
            if (amplitude_v != table_amplitude) build_tables(amplitude_v);
            low = 0.0;
            high = 2.0 * table_voltage[table_points - 1];
            trial_vmid = 0.0;
            for (k = 0; k < 60; k = k + 1) begin
                middle = 0.5 * (low + high);
                if (balance(middle) > 0.0) low = middle;
                else high = middle;
            end
            vout_v = 0.5 * (low + high);
            vmid_v = trial_vmid;
        end
    endtask

    initial begin
        vout_v = 0.0;
        vmid_v = 0.0;
    end

    always @(amplitude_v or load_ohm) find_outputs;

endmodule
