// Real-number model of one readout column, from the photodiode to the ADC input.
`timescale 1ns/1ps

module column_model (
    input  real        pd,          // photodiode of the selected pixel (V)
    input  real        vref,        // CDS dark level (V)
    input  logic       phi1,
    input  logic       phi1e,
    input  logic       phi2,
    input  logic       phic,
    input  logic [4:0] trim,
    input  logic       sleep,       // standby, out held at vss
    output real        out          // ADC input (V)
);

    // PARAMETERS
    // The scalars default to the tt figures of benches/model.tcl and the
    // tables to straight lines. A run reads its corner's own figures from the
    // file named by +params=FILE.
    real vdd           = 3.3;       // supply, from the corner
    real vcm           = 1.2;       // CDS virtual ground
    real cap_ratio     = 2.0;       // cds_network netlist: Cin / Cf
    real cap_parasitic = 0.7546;    // CDS OTA run: OTA gate over Cf
    real ota_gain      = 74456.9;   // CDS OTA run: open-loop DC gain at 1.5 V out
    real step_phi1e    = 1.606e-3;  // CDS run: output step from the phi1e charge (V)
    real step_freeze   = -3.426e-3; // CDS run: output step when phic opens (V)
    real slew          = 2.419;     // buffer step run: slew rate (V/us)
    real tau           = 0.1394;    // buffer step run: settling time constant (us)
    real mismatch      = 0.0;       // part's own output offset (V), zero for the nominal part

    // follower run: col against pd from 1.5 V below the supply to 0.1 V above it
    localparam int PD_POINTS = 161;
    localparam real PD_BELOW = 1.5;
    localparam real PD_STEP = 0.01;
    real follower_table [PD_POINTS];

    // buffer run at code 16: offset against input level, 0.5 to 2.5 V
    localparam int LEVELS = 21;
    localparam real LEVEL_LOW = 0.5;
    localparam real LEVEL_STEP = 0.1;
    real offset_table [LEVELS];

    // trim run at 1.5 V in: output shift against code 16 (V)
    real shift_table [32];

    initial begin
        for (int k = 0; k < PD_POINTS; k++)
            follower_table[k] = 2.157 - 0.7 * PD_BELOW + 0.7 * PD_STEP * k;
        for (int k = 0; k < LEVELS; k++)
            offset_table[k] = 0.0;
        for (int code = 0; code < 32; code++)
            shift_table[code] = 0.838e-3 * (code - 16);
        read_parameters();
    end

    // PARAMETER FILE
    // One name a line, followed by its value, or by the count and the values
    // of a table. A line that starts with "# " is a comment.
    task automatic read_parameters;
        string file;
        logic [8*24-1:0] name;      // $fscanf reads %s into a vector, not a string
        logic [8*4096-1:0] line;
        int fd, count, status;
        real value;
        if (!$value$plusargs("params=%s", file))
            return;
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "column_model: cannot open %s", file);
        while ($fscanf(fd, "%s", name) == 1) begin
            if (name == "#") begin
                status = $fgets(line, fd);
            end else if (name == "follower_table" || name == "offset_table" || name == "shift_table") begin
                status = $fscanf(fd, "%d", count);
                for (int k = 0; k < count; k++) begin
                    status = $fscanf(fd, "%g", value);
                    if (status != 1)
                        $fatal(1, "column_model: short table %s", name);
                    case (name)
                        "follower_table": follower_table[k] = value;
                        "offset_table":   offset_table[k] = value;
                        default:          shift_table[k] = value;
                    endcase
                end
            end else begin
                status = $fscanf(fd, "%g", value);
                if (status != 1)
                    $fatal(1, "column_model: no value for %s", name);
                case (name)
                    "vdd":           vdd = value;
                    "vcm":           vcm = value;
                    "cap_ratio":     cap_ratio = value;
                    "cap_parasitic": cap_parasitic = value;
                    "ota_gain":      ota_gain = value;
                    "step_phi1e":    step_phi1e = value;
                    "step_freeze":   step_freeze = value;
                    "slew":          slew = value;
                    "tau":           tau = value;
                    "mismatch":      mismatch = value;
                    default: $fatal(1, "column_model: unknown parameter %s", name);
                endcase
            end
        end
        $fclose(fd);
    endtask

    // EQUATIONS

    // tables are read linearly between their points and held beyond their ends
    function automatic real clamp(real position, int points);
        if (position < 0.0) return 0.0;
        if (position > points - 1) return points - 1;
        return position;
    endfunction

    function automatic int below(real position, int points);
        return (position >= points - 1) ? points - 2 : $rtoi(position);
    endfunction

    // pixel source follower into the column sink
    function automatic real follower(real v);
        real position = clamp((v - vdd + PD_BELOW) / PD_STEP, PD_POINTS);
        int k = below(position, PD_POINTS);
        return follower_table[k] + (position - k) * (follower_table[k + 1] - follower_table[k]);
    endfunction

    // closed-loop gain of the CDS stage, Cin / Cf less its finite-gain error
    function automatic real cds_gain();
        real feedback = 1.0 / (1.0 + cap_ratio + cap_parasitic);
        return cap_ratio / (1.0 + 1.0 / (ota_gain * feedback));
    endfunction

    // buffer offset against its input level
    function automatic real buffer_offset(real v);
        real position = clamp((v - LEVEL_LOW) / LEVEL_STEP, LEVELS);
        int k = below(position, LEVELS);
        return offset_table[k] + (position - k) * (offset_table[k + 1] - offset_table[k]);
    endfunction

    // offset-binary trim, zero shift at code 16
    function automatic real trim_shift(logic [4:0] code);
        return shift_table[code];
    endfunction

    // CDS STAGE
    real col, col_signal, cds_out, target;
    logic frozen = 1'b0;

    always @* col = follower(pd);

    always @(negedge phi1e) col_signal = col;

    always @(posedge phic) frozen = 1'b0;

    always @(negedge phic) if (phi2 && !frozen) begin
        frozen = 1'b1;
        cds_out = cds_out + step_freeze;
    end

    always @* begin
        if (phi1)
            cds_out = vcm;
        else if (phi2 && !frozen)
            cds_out = vref + step_phi1e - cds_gain() * (col - col_signal);
    end

    // BUFFER
    always @* target = cds_out + buffer_offset(cds_out) + trim_shift(trim) + mismatch;

    // first-order settling with a slew limit, on a 1 ns step
    localparam real DT = 1.0e-3;    // us
    initial out = 0.0;
    real change;
    always #1 begin
        if (sleep) begin
            out = 0.0;
        end else begin
            change = (target - out) * (1.0 - $exp(-DT / tau));
            if (change > slew * DT) change = slew * DT;
            if (change < -slew * DT) change = -slew * DT;
            out = out + change;
        end
    end

endmodule
