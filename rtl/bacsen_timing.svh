// typed out by scripts/model_timing.py from signoff sim signoff/bacsen.toml model at tt, ss, ff, sf and fs on commit 0351833; run `make model_timing`, do not edit
// stage delays in ns, current in A, capacitance in F, differentials in V

function automatic bit load_corner(input string corner);
    load_corner = 1'b1;
    if (corner == "tt") begin
        t_clk_acc = 0.39999;
        t_settle = 0.11445;
        t_en_wl = 0.27111;
        t_wl_sae = 0.19752;
        i_read = 9.59936e-05;
        c_bitline = 3.19317e-14;
        dv_sense = 0.684405;
        t_sense_rise = 0.50875;
        t_sense_fall = 0.42935;
        tau_sense = 0.000823118;
        dv_min = 0.072;
        t_write = 0.30697;
        t_setup = 0.43439;
        t_hold = 0.18119;
    end
    else if (corner == "ss") begin
        t_clk_acc = 0.62669;
        t_settle = 0.16907;
        t_en_wl = 0.3982;
        t_wl_sae = 0.24994;
        i_read = 5.86588e-05;
        c_bitline = 3.14486e-14;
        dv_sense = 0.53212;
        t_sense_rise = 0.750319;
        t_sense_fall = 0.630321;
        tau_sense = 0.00140252;
        dv_min = 0.072;
        t_write = 0.52507;
        t_setup = 0.79513;
        t_hold = 0.26268;
    end
    else if (corner == "ff") begin
        t_clk_acc = 0.27475;
        t_settle = 0.08374;
        t_en_wl = 0.19147;
        t_wl_sae = 0.16072;
        i_read = 0.000165821;
        c_bitline = 3.13745e-14;
        dv_sense = 0.956805;
        t_sense_rise = 0.349171;
        t_sense_fall = 0.289489;
        tau_sense = 0.00124843;
        dv_min = 0.072;
        t_write = 0.19679;
        t_setup = 0.29899;
        t_hold = 0.12624;
    end
    else if (corner == "sf") begin
        t_clk_acc = 0.46802;
        t_settle = 0.13795;
        t_en_wl = 0.32079;
        t_wl_sae = 0.23886;
        i_read = 7.84384e-05;
        c_bitline = 3.16308e-14;
        dv_sense = 0.676752;
        t_sense_rise = 0.63755;
        t_sense_fall = 0.53889;
        tau_sense = 0.000523713;
        dv_min = 0.072;
        t_write = 0.36409;
        t_setup = 0.56562;
        t_hold = 0.20625;
    end
    else if (corner == "fs") begin
        t_clk_acc = 0.50448;
        t_settle = 0.13693;
        t_en_wl = 0.3299;
        t_wl_sae = 0.21391;
        i_read = 6.31622e-05;
        c_bitline = 3.18083e-14;
        dv_sense = 0.489465;
        t_sense_rise = 0.637249;
        t_sense_fall = 0.542491;
        tau_sense = 0.00180846;
        dv_min = 0.072;
        t_write = 0.40304;
        t_setup = 0.48931;
        t_hold = 0.22562;
    end
    else load_corner = 1'b0;
endfunction
