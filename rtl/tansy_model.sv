// =============================================================================
// tansy_model.sv : real-number model of the TANSY oscillator macro
// =============================================================================

`timescale 1ns/1ps

module tansy_model #(
    parameter string PARAMS = ""
) (
    input  real        vdd,
    input  real        temp,
    input  logic       en,
    input  logic [4:0] trim,
    output logic       clk
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // Values at the corner's own supply and temperature, then the relative
    // value of each group at three supplies and three temperatures. All of
    // them come from load(), from a file that benches/model.py writes from its
    // block runs, or from a bench's own set.
    real i_base;                            // DAC base units, A
    real i_bit [5];                         // bits 0 to 4, A
    real vref;                              // threshold, V
    real c_ramp [2];                        // ramps 1 and 2, F
    real td_fixed [2];                      // delay, s
    real td_ramp [2];                       // slope part at 1 V/us, s
    real t_start;                           // EN to the first ramp, s

    real vdd_at [3],   temp_at [3];
    real ich_vdd [3],  ich_temp [3];
    real vref_vdd [3], vref_temp [3];
    real td_vdd [3],   td_temp [3];

    int  loaded = 0;

    localparam int NAMES = 22;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    // One value group a line, "name value [value value]", with # comments.
    // An unknown name or a short line stops the simulation.
    task automatic load(input string path);
        int     file;
        int     index;
        int     count;
        string  line;
        string  name;
        real    a, b, c;
        logic [NAMES-1:0] seen;

        seen = '0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tansy_model: no parameter file %s", path);

        while ($fgets(line, file) > 0) begin
            count = $sscanf(line, "%s %f %f %f", name, a, b, c);
            if (count < 1 || name.substr(0, 0) == "#")
                continue;

            index = name_index(name);
            if (index < 0)
                $fatal(1, "tansy_model: unknown parameter %s in %s", name, path);
            need(name, count, index < 14 ? 2 : 4);

            case (index)
                 0: i_base    = a;
                 1: i_bit[0]  = a;
                 2: i_bit[1]  = a;
                 3: i_bit[2]  = a;
                 4: i_bit[3]  = a;
                 5: i_bit[4]  = a;
                 6: vref      = a;
                 7: c_ramp[0] = a;
                 8: c_ramp[1] = a;
                 9: td_fixed[0] = a;
                10: td_fixed[1] = a;
                11: td_ramp[0]  = a;
                12: td_ramp[1]  = a;
                13: t_start   = a;
                14: vdd_at    = '{a, b, c};
                15: temp_at   = '{a, b, c};
                16: ich_vdd   = '{a, b, c};
                17: ich_temp  = '{a, b, c};
                18: vref_vdd  = '{a, b, c};
                19: vref_temp = '{a, b, c};
                20: td_vdd    = '{a, b, c};
                21: td_temp   = '{a, b, c};
            endcase
            seen[index] = 1'b1;
        end
        $fclose(file);
        if (seen != '1)
            $fatal(1, "tansy_model: %0d of %0d parameters in %s", $countones(seen), NAMES, path);
        loaded = loaded + 1;
    endtask

    function automatic int name_index(input string name);
        if (name == "i_base")    return  0;
        if (name == "i_bit0")    return  1;
        if (name == "i_bit1")    return  2;
        if (name == "i_bit2")    return  3;
        if (name == "i_bit3")    return  4;
        if (name == "i_bit4")    return  5;
        if (name == "vref")      return  6;
        if (name == "c_ramp1")   return  7;
        if (name == "c_ramp2")   return  8;
        if (name == "td_fixed1") return  9;
        if (name == "td_fixed2") return 10;
        if (name == "td_ramp1")  return 11;
        if (name == "td_ramp2")  return 12;
        if (name == "t_start")   return 13;
        if (name == "vdd_at")    return 14;
        if (name == "temp_at")   return 15;
        if (name == "ich_vdd")   return 16;
        if (name == "ich_temp")  return 17;
        if (name == "vref_vdd")  return 18;
        if (name == "vref_temp") return 19;
        if (name == "td_vdd")    return 20;
        if (name == "td_temp")   return 21;
        return -1;
    endfunction

    task automatic need(input string name, input int count, input int wanted);
        if (count != wanted)
            $fatal(1, "tansy_model: %s has %0d values, %0d expected", name, count - 1, wanted - 1);
    endtask

    initial
        if (PARAMS != "")
            load(PARAMS);

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------

    // relative value at x from three points, linear between them and beyond
    // the ends; a segment of zero width gives way to the other one
    function automatic real scale(input real x, input real x0, input real x1, input real x2,
                                  input real y0, input real y1, input real y2);
        if (x2 > x1 && (x > x1 || x1 <= x0))
            return y1 + (y2 - y1) * (x - x1) / (x2 - x1);
        if (x1 > x0)
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
        return y1;
    endfunction

    function automatic real by_supply(input real y0, input real y1, input real y2);
        return scale(vdd, vdd_at[0], vdd_at[1], vdd_at[2], y0, y1, y2);
    endfunction

    function automatic real by_temp(input real y0, input real y1, input real y2);
        return scale(temp, temp_at[0], temp_at[1], temp_at[2], y0, y1, y2);
    endfunction

    // charging current of a code, the DAC's own unit currents
    function automatic real charge_current(input logic [4:0] code);
        real sum;
        sum = i_base;
        for (int b = 0; b < 5; b++)
            if (code[b])
                sum += i_bit[b];
        return sum * by_supply(ich_vdd[0], ich_vdd[1], ich_vdd[2]) * by_temp(ich_temp[0], ich_temp[1], ich_temp[2]);
    endfunction

    // threshold, the VREF copy into the resistor
    function automatic real threshold();
        return vref * by_supply(vref_vdd[0], vref_vdd[1], vref_vdd[2])
                    * by_temp(vref_temp[0], vref_temp[1], vref_temp[2]);
    endfunction

    // comparator and latch delay from the crossing to the steering edge
    function automatic real delay(input int side, input real slope);
        real td;
        td = td_fixed[side] + td_ramp[side] * $sqrt(1.0e6 / slope);
        return td * by_supply(td_vdd[0], td_vdd[1], td_vdd[2]) * by_temp(td_temp[0], td_temp[1], td_temp[2]);
    endfunction

    // T/2 = Ceff VREF / Ich + td
    function automatic real half_period(input int side, input logic [4:0] code);
        real current;
        current = charge_current(code);
        return c_ramp[side] * threshold() / current + delay(side, current / c_ramp[side]);
    endfunction

    function automatic real frequency(input logic [4:0] code);
        return 1.0 / (half_period(0, code) + half_period(1, code));
    endfunction

    // -------------------------------------------------------------------------
    // Oscillator
    // -------------------------------------------------------------------------

    // Each ramp integrates its current from 0 V, so a TRIM change in mid-ramp
    // bends the ramp rather than restarting it. EN low resets both ramps and
    // holds CLK low at once.
    real ramp;
    real slope;
    real since;
    real left_ns;
    int  side;

    // The loop ends within 1 ps of the crossing, the time step.
    task automatic run_ramp(input int which);
        ramp    = 0.0;
        since   = $realtime;
        slope   = charge_current(trim) / c_ramp[which];
        left_ns = threshold() / slope * 1.0e9;
        while (left_ns >= 0.001) begin
            fork
                #(left_ns);
                @(trim);
            join_any
            disable fork;
            ramp    = ramp + slope * ($realtime - since) * 1.0e-9;
            since   = $realtime;
            slope   = charge_current(trim) / c_ramp[which];
            left_ns = (threshold() - ramp) / slope * 1.0e9;
        end
        #(delay(which, slope) * 1.0e9);
    endtask

    initial begin
        clk = 1'b0;
        forever begin
            wait (en === 1'b1);
            if (loaded == 0)
                $fatal(1, "tansy_model: EN rose before any parameter file was loaded");
            fork : running
                begin
                    // start-up: the bias settles, then ramp 1 runs
                    #(t_start * 1.0e9);
                    side = 0;
                    forever begin
                        run_ramp(side);
                        clk  = side == 0;
                        side = 1 - side;
                    end
                end
                @(negedge en);
            join_any
            disable running;
            clk = 1'b0;
        end
    end

endmodule
