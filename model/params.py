"""Parameters of the DAC model at one corner, each fitted from that corner's block runs."""

import dataclasses
import json
import math
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23


def term(default, meaning, unit):
    if isinstance(default, list):
        return field(default_factory=lambda: list(default), metadata={"meaning": meaning, "unit": unit})
    return field(default=default, metadata={"meaning": meaning, "unit": unit})


@dataclass
class Params:
    corner: str = term("", "corner the parameters were fitted at", "")
    temp_c: float = term(27.0, "temperature", "C")
    vdd: float = term(1.8, "analog and logic supply", "V")

    # CLOCK AND LEVELS
    clock_us: float = term(1.0, "bit period T", "us")
    level_high_v: float = term(0.44, "VREFH less the summing node's level in reset", "V")
    level_low_v: float = term(-0.44, "VREFL less the summing node's level in reset", "V")

    # RELAXATION, EACH HALF
    # the slow mode relaxes with tau towards the driven level; the fast mode (the distributed RC's
    # first non-dominant pole) carries the share of each step that the dominant pole does not
    tau_high_p_us: float = term(2.07, "p half's dominant time constant while driven to VREFH", "us")
    tau_low_p_us: float = term(2.07, "p half's dominant time constant while driven to VREFL", "us")
    fast_share_p: float = term(0.0, "p half's step share in the fast mode, 1 - a0", "")
    tau_fast_p_ns: float = term(20.0, "p half's fast-mode time constant", "ns")
    delay_first_p_ns: float = term(5.0, "p half's driver delay from open to the first bit", "ns")
    delay_high_p_ns: float = term(5.0, "p half's driver delay to VREFH after the clock edge", "ns")
    delay_low_p_ns: float = term(5.0, "p half's driver delay to VREFL after the clock edge", "ns")
    tau_high_n_us: float = term(2.07, "n half's dominant time constant while driven to VREFH", "us")
    tau_low_n_us: float = term(2.07, "n half's dominant time constant while driven to VREFL", "us")
    fast_share_n: float = term(0.0, "n half's step share in the fast mode, 1 - a0", "")
    tau_fast_n_ns: float = term(20.0, "n half's fast-mode time constant", "ns")
    delay_first_n_ns: float = term(5.0, "n half's driver delay from open to the first bit", "ns")
    delay_high_n_ns: float = term(5.0, "n half's driver delay to VREFH after the clock edge", "ns")
    delay_low_n_ns: float = term(5.0, "n half's driver delay to VREFL after the clock edge", "ns")

    # T_DEL AND THE SAMPLE
    # each half's cap voltage at the sample from its value at the last bit's end:
    # v_s = alpha v_end + beta + gamma b_last (b_last: the half's last bit drove VREFH)
    tdel_ns: float = term(190.0, "T_del: both drivers at VREFL between the last bit and the sample", "ns")
    tdel_gain_p: float = term(0.91, "p half's attenuation through T_del, alpha", "")
    tdel_offset_p_v: float = term(-0.04, "p half's level reached through T_del, beta", "V")
    last_high_p_v: float = term(0.0, "p half's residue of a last bit at VREFH after T_del, gamma", "V")
    tdel_gain_n: float = term(0.91, "n half's attenuation through T_del, alpha", "")
    tdel_offset_n_v: float = term(-0.04, "n half's level reached through T_del, beta", "V")
    last_high_n_v: float = term(0.0, "n half's residue of a last bit at VREFH after T_del, gamma", "V")

    # CAPACITANCES
    cap_p_pf: float = term(2.1, "p half's relaxation capacitance, top to bottom plate", "pF")
    cap_n_pf: float = term(2.1, "n half's relaxation capacitance, top to bottom plate", "pF")
    cap_bottom_pf: float = term(0.05, "summing node's capacitance besides the relaxation cap, mean of halves", "pF")

    # HOLD AMPLIFIER
    gain_out_v: list = term([-0.8, 0.0, 0.8], "differential output levels of the gain points", "V")
    gain_db: list = term([80.0, 80.0, 80.0], "amplifier's DC gain at each output level, in hold with loads", "dB")

    # COMPARATOR AND NOISE
    cmp_offset_mv: float = term(0.0, "comparator's residual offset after auto-zero: V_B - V_A at the flip of its decision", "mV")
    cmp_noise_uv: float = term(50.0, "comparator's input-referred noise between auto-zero and decision, estimate", "uVrms")
    ota_noise_uv: float = term(60.0, "amplifier's share of the held noise, 1 Hz to 1 MHz, estimate", "uVrms")
    reset_noise_uv: float = term(40.0, "summing nodes' noise sampled as the reset opens, differential, estimate", "uVrms")

    def radix(self, half, level):
        """r = e^(T/tau) of one half while driven to one level."""
        tau = getattr(self, f"tau_{level}_{half}_us")
        return math.exp(self.clock_us / tau)

    def ktc_uv(self):
        """Relaxation kT/C of both halves, differential."""
        kt = BOLTZMANN * (self.temp_c + 273.15)
        return math.sqrt(kt / (self.cap_p_pf * 1e-12) + kt / (self.cap_n_pf * 1e-12)) * 1e6

    def held_noise_uv(self):
        """Held differential noise: relaxation kT/C, the reset sample and the amplifier, an estimate."""
        return math.sqrt(self.ktc_uv() ** 2 + self.reset_noise_uv ** 2 + self.ota_noise_uv ** 2)

    def decision_noise_uv(self):
        """Noise on V_B - V_A at a search decision: two held samples and the comparator."""
        return math.sqrt(2 * self.held_noise_uv() ** 2 + self.cmp_noise_uv ** 2)

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(dataclasses.asdict(self), handle, indent=2)
            handle.write("\n")

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            values = json.load(handle)
        names = {f.name for f in dataclasses.fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise ValueError(f"{path}: unknown parameters {sorted(unknown)}")
        return cls(**values)

    def describe(self):
        """One line a parameter: name, value, unit and meaning."""
        lines = []
        for f in dataclasses.fields(self):
            value = getattr(self, f.name)
            if isinstance(value, float):
                value = f"{value:.6g}"
            lines.append(f"{f.name} = {value} {f.metadata['unit']}  # {f.metadata['meaning']}")
        return lines
