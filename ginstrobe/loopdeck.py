"""Deck pieces shared by the loop runs: the logic through d_cosim and its bridges."""

LOGIC_IN = (["ck", "ck_out", "rst_n", "standby", "dec"] + [f"q{k}" for k in range(8)]
            + ["preset", "pband0", "pband1"] + [f"pcoarse{k}" for k in range(4)]
            + [f"pfine{k}" for k in range(4)] + ["dec_fall"])

LOGIC_OUT = (["b0", "b1"] + [f"se{k}" for k in range(9)] + [f"so{k}" for k in range(8)]
             + [f"w{k}" for k in range(8)]
             + ["meas", "line_en0", "rx_en", "bias_en", "sa_en", "pd_en", "lock", "cal_fail", "clk_div4"]
             + [f"rdata{k}" for k in range(8)] + [f"c{k}" for k in range(4)] + [f"f{k}" for k in range(4)]
             + [f"state{k}" for k in range(4)] + [f"d{k}" for k in range(5)]
             # the cells vector, line_en[15:1], which the library lists ahead of dout
             + [f"line_en{k}" for k in range(1, 16)])

LINE_ENABLES = [f"line_en{k}" for k in range(16)]

# Logic outputs that drive the analog core
CODES = (["b0", "b1"] + [f"se{k}" for k in range(9)] + [f"so{k}" for k in range(8)]
         + [f"w{k}" for k in range(8)] + [f"d{k}" for k in range(5)]
         + ["meas"] + LINE_ENABLES + ["rx_en", "bias_en", "pd_en", "sa_en"])

# Logic outputs read back by the bench
STATUS = ["lock", "cal_fail"] + [f"c{k}" for k in range(4)] + [f"f{k}" for k in range(4)] \
    + [f"state{k}" for k in range(4)] + [f"d{k}" for k in range(5)]


def vector(names, prefix="d_"):
    """A d_cosim port vector: ngspice lists the most significant bit first."""
    return "[" + " ".join(prefix + name for name in reversed(names)) + "]"


def logic_instance(library):
    """The logic, with the falling-edge detector's bridge (the to_logic model of bridges())."""
    assert len(LOGIC_IN) == 25 and len(LOGIC_OUT) == 76
    return "\n".join([
        "Aadc_fall [dec_fall] [d_dec_fall] to_logic",
        f"Alogic {vector(LOGIC_IN)} {vector(LOGIC_OUT)} logic_model",
        f'.model logic_model d_cosim simulation="{library}" delay=1e-12',
    ])


def bridges(vdd):
    """Bridge models: inputs switch at half the supply, outputs have logic-cell edges."""
    half = vdd / 2
    return "\n".join([
        f".model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=30p t_fall=30p)",
    ])


def preset_lines(preset, band=0, coarse=0, fine=0):
    """Static preset bits for the register writer, as logic constants."""
    bits = {"preset": int(preset)}
    bits.update({f"pband{k}": (band >> k) & 1 for k in range(2)})
    bits.update({f"pcoarse{k}": (coarse >> k) & 1 for k in range(4)})
    bits.update({f"pfine{k}": (fine >> k) & 1 for k in range(4)})
    high = [f"d_{name}" for name, bit in bits.items() if bit]
    low = [f"d_{name}" for name, bit in bits.items() if not bit]
    lines = ["Aone d_one_src onepull", ".model onepull d_pullup(load=1e-15)",
             "Azero d_zero_src zeropull", ".model zeropull d_pulldown(load=1e-15)"]
    for node in high:
        lines.append(f"A{node} d_one_src {node} tie")
    for node in low:
        lines.append(f"A{node} d_zero_src {node} tie")
    lines.append(".model tie d_buffer(rise_delay=1e-12 fall_delay=1e-12)")
    return "\n".join(lines)


def code_value(samples, names):
    """Integer from sampled bit waveforms (dict of name -> 0/1 value), LSB first."""
    return sum(int(samples[name]) << k for k, name in enumerate(names))
