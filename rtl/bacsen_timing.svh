function automatic bit load_corner(input string corner);
    load_corner = 1'b1;
    if (corner == "tt") begin
        t_clk_acc = 0.26; t_settle = 0.56; t_en_wl = 0.29; t_wl_sae = 0.22;
        i_read = 60e-6; c_bitline = 30e-15; dv_sense = 0.44; t_sense_rise = 0.53; t_sense_fall = 0.5;
        tau_sense = 0.05; dv_min = 0.072; t_write = 0.3; t_setup = 0.155; t_hold = 0.543;
    end
    else load_corner = 1'b0;
endfunction
