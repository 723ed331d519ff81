import bisect
import dataclasses
import json
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

F_REF = 400e6
T_REF = 1 / F_REF
BANDS = 16
CODE_BITS = 10
CODES = 1 << CODE_BITS
FRACTION_BITS = 6
# K_i of each gain step in accumulator units of 2^-6 LSB: 1, 1/4, 1/16, 2^-5 and 2^-6 LSB
GAINS = (64, 16, 4, 2, 1)
FINAL_STEP = len(GAINS) - 1
# a run of this many one-sided decisions at 2^-5 or 2^-6 LSB takes K_i back to 1/16 LSB
GEAR_RUN = 256
GEAR_STEP = 2
# a reversal counts once the feedback count has risen by one at this many updates and the next in a row
QUIET_FULL = 63


class ModelError(ValueError):
    """Parameters or inputs that the model cannot use."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _numbers(values, name, length=None):
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"{name} must be a list of numbers, got {values!r}")
    if length is not None and len(values) != length:
        raise ModelError(f"{name} needs {length} values, got {len(values)}")
    return [_number(value, f"{name}[{index}]") for index, value in enumerate(values)]


def _fields(data, cls):
    if not isinstance(data, dict):
        raise ModelError(f"{cls.__name__} must be a JSON object, got {type(data).__name__}")
    names = {item.name for item in dataclasses.fields(cls) if not item.name.startswith("_")}
    required = {item.name for item in dataclasses.fields(cls)
                if not item.name.startswith("_") and item.default is dataclasses.MISSING
                and item.default_factory is dataclasses.MISSING}
    missing = sorted(required - data.keys())
    unknown = sorted(data.keys() - names)
    if missing or unknown:
        raise ModelError(f"{cls.__name__}: missing {missing}, unknown {unknown}")
    return data


@dataclass
class Tuning:
    f_zero: float                   # Hz at code 0 in dac_band, at the corner's temperature
    bit_steps: list                 # relative step of each code bit set alone, bit 0 first
    band_ratios: list               # F(B) / F(dac_band) at one code, band 0 first
    dac_band: int
    temperatures: list = field(default_factory=lambda: [25.0])  # C
    temperature_factors: list = field(default_factory=lambda: [1.0])
    dac_codes: list = field(default_factory=list)   # codes of measured frequencies in dac_band, 0 and 1023 among them
    dac_shares: list = field(default_factory=list)  # those frequencies over f_zero
    _dac: list = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self.f_zero = _number(self.f_zero, "f_zero")
        if self.f_zero <= 0:
            raise ModelError(f"f_zero must be positive, got {self.f_zero}")
        self.bit_steps = _numbers(self.bit_steps, "bit_steps", CODE_BITS)
        self.band_ratios = _numbers(self.band_ratios, "band_ratios", BANDS)
        if isinstance(self.dac_band, bool) or not isinstance(self.dac_band, int) or not 0 <= self.dac_band < BANDS:
            raise ModelError(f"dac_band must be a band from 0 to {BANDS - 1}, got {self.dac_band!r}")
        if min(self.band_ratios) <= 0:
            raise ModelError("band_ratios must be positive")
        self.temperatures = _numbers(self.temperatures, "temperatures")
        self.temperature_factors = _numbers(self.temperature_factors, "temperature_factors", len(self.temperatures))
        if not self.temperatures or any(b <= a for a, b in zip(self.temperatures, self.temperatures[1:])):
            raise ModelError(f"temperatures must rise strictly, got {self.temperatures}")
        if min(self.temperature_factors) <= 0:
            raise ModelError("temperature_factors must be positive")

        # superposition of the bits that each code sets
        superposed = [1 + sum(step for bit, step in enumerate(self.bit_steps) if code >> bit & 1) for code in range(CODES)]
        self._dac = self._anchored(superposed) if self.dac_codes or self.dac_shares else superposed
        if min(self._dac) <= 0:
            raise ModelError("the bit steps give a frequency at or below zero")

    def _anchored(self, superposed):
        """The measured frequencies at the anchor codes, with the superposed bits' shape between two anchors."""
        codes = self.dac_codes
        if not isinstance(codes, list) or not all(isinstance(code, int) and not isinstance(code, bool) for code in codes):
            raise ModelError(f"dac_codes must be a list of whole codes, got {codes!r}")
        shares = _numbers(self.dac_shares, "dac_shares", len(codes))
        if len(codes) < 2 or codes[0] != 0 or codes[-1] != CODES - 1 or any(b <= a for a, b in zip(codes, codes[1:])):
            raise ModelError(f"dac_codes must rise strictly from 0 to {CODES - 1}, got {codes}")
        if min(shares) <= 0:
            raise ModelError("dac_shares must be positive")
        curve = []
        for lower, upper, low, high in zip(codes, codes[1:], shares, shares[1:]):
            span = superposed[upper] - superposed[lower]
            for code in range(lower, upper):
                shape = (superposed[code] - superposed[lower]) / span if span else (code - lower) / (upper - lower)
                curve.append(low + shape * (high - low))
        return curve + [shares[-1]]

    @classmethod
    def local(cls, f0, code0, hz_per_code):
        f_zero = f0 - code0 * hz_per_code
        if f_zero <= 0:
            raise ModelError(f"a line through {f0:.6g} Hz at code {code0} with {hz_per_code:.6g} Hz a code crosses zero")
        steps = [hz_per_code * (1 << bit) / f_zero for bit in range(CODE_BITS)]
        return cls(f_zero, steps, [1.0] * BANDS, 0)

    def dac(self, code):
        if not 0 <= code <= CODES - 1:
            raise ModelError(f"code {code} outside 0 to {CODES - 1}")
        lower = int(code)
        fraction = code - lower
        if fraction == 0:
            return self._dac[lower]
        return (1 - fraction) * self._dac[lower] + fraction * self._dac[lower + 1]

    def temperature_factor(self, temperature):
        points = self.temperatures
        if len(points) == 1:
            return self.temperature_factors[0]
        if not points[0] - 1e-9 <= temperature <= points[-1] + 1e-9:
            raise ModelError(f"temperature {temperature} C outside the tuning's {points[0]} to {points[-1]} C")
        upper = min(max(bisect.bisect_right(points, temperature), 1), len(points) - 1)
        share = (temperature - points[upper - 1]) / (points[upper] - points[upper - 1])
        factors = self.temperature_factors
        return factors[upper - 1] + share * (factors[upper] - factors[upper - 1])

    def frequency(self, band, code, temperature):
        if not 0 <= band < BANDS:
            raise ModelError(f"band {band} outside 0 to {BANDS - 1}")
        ratio = self.band_ratios[band] / self.band_ratios[self.dac_band]
        return self.f_zero * ratio * self.dac(code) * self.temperature_factor(temperature)

    def to_dict(self):
        return {item.name: getattr(self, item.name) for item in dataclasses.fields(self) if not item.name.startswith("_")}

    @classmethod
    def from_dict(cls, data):
        return cls(**_fields(data, cls))


@dataclass
class Parameters:
    tuning: Tuning
    kp_early: float        # Hz/s, errors below e_pfd
    kp_late: float         # Hz/s, errors above e_pfd
    linear: float          # s, clip of the proportional path around e_pfd
    e_pfd: float           # s
    d: float               # share of the period before the new proportional current acts
    # s, the error e_s at which the sampler's record turns from early to late: an error below it reads early.
    # the sampler bench, the flop seeds and the model all use this one sign, so a positive offset means that a
    # feedback edge that much after the reference edge still reads early
    sampler_offset: float
    high_fraction: float = 0.5

    def __post_init__(self):
        # any object with frequency(band, code, temperature) serves, so that a bench can scale or bend the tuning
        if not callable(getattr(self.tuning, "frequency", None)):
            raise ModelError(f"tuning must have frequency(band, code, temperature), got {type(self.tuning).__name__}")
        for name in ("kp_early", "kp_late", "linear", "e_pfd", "d", "sampler_offset", "high_fraction"):
            setattr(self, name, _number(getattr(self, name), name))
        if self.kp_early <= 0 or self.kp_late <= 0:
            raise ModelError("kp_early and kp_late must be positive")
        if self.linear <= 0:
            raise ModelError("linear must be positive")
        if not 0 <= self.d < 1:
            raise ModelError(f"d must lie in [0, 1), got {self.d}")
        if not 0 < self.high_fraction < 1:
            raise ModelError(f"high_fraction must lie in (0, 1), got {self.high_fraction}")

    def to_dict(self):
        if not isinstance(self.tuning, Tuning):
            raise ModelError(f"a {type(self.tuning).__name__} tuning cannot be written as JSON")
        data = {item.name: getattr(self, item.name) for item in dataclasses.fields(self)}
        data["tuning"] = self.tuning.to_dict()
        return data

    @classmethod
    def from_dict(cls, data):
        data = dict(_fields(data, cls))
        data["tuning"] = Tuning.from_dict(data["tuning"])
        return cls(**data)

    def to_json(self):
        return json.dumps(self.to_dict(), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise ModelError(f"parameters are not JSON: {error}") from error
        return cls.from_dict(data)


def loop_gain(parameters, f0):
    """a = T K_p / f_0, with K_p the mean of the two signs."""
    return T_REF * (parameters.kp_early + parameters.kp_late) / 2 / f0


@dataclass
class Update:
    error: float
    early: bool
    frequency: float
    feedback: list


class Plant:
    def __init__(self, parameters, n, temperature, error, reference=None):
        """reference, if given, maps an update's index to its reference edge's phase in s, positive late."""
        if not 6 <= n <= 10:
            raise ModelError(f"N = {n} outside 6 to 10")
        if not -T_REF < error < T_REF:
            raise ModelError(f"start error {error} s outside the PFD's +-T")
        self.parameters = parameters
        self.n = n
        self.temperature = temperature
        self.error = error
        self.index = 0
        self.held = 0.0
        self.reference = reference

        # the feedback cycle before the start ran at N f_ref
        rise = self.phase(0) + error - T_REF
        self.cycles = deque([(rise, rise + parameters.high_fraction * T_REF)], maxlen=8)
        self.transitions = deque([(rise + parameters.high_fraction * T_REF, 0)])
        self.started = False

    def phase(self, index):
        if self.reference is None:
            return 0.0
        return _number(self.reference(index), f"reference phase at update {index}")

    def proportional(self, error):
        p = self.parameters
        offset = error - p.e_pfd
        gain = p.kp_late if offset > 0 else p.kp_early
        return gain * min(max(offset, -p.linear), p.linear)

    def level(self, time):
        for rise, fall in reversed(self.cycles):
            if rise <= time:
                return time < fall
        raise ModelError(f"no feedback edge kept before {time:.6g} s")

    def _schedule(self, rise, frequency):
        period = self.n / frequency
        fall = rise + self.parameters.high_fraction * period
        self.cycles.append((rise, fall))
        self.transitions.extend(((rise, 1), (fall, 0)))
        return rise + period

    def update(self, band, code, pump, temperature=None):
        p = self.parameters
        phase = self.phase(self.index)
        start = self.index * T_REF + phase
        period = T_REF + self.phase(self.index + 1) - phase
        error = self.error

        # pfd, proportional path and tuning
        seen = min(max(error, -T_REF), T_REF)
        proportional = self.proportional(seen) if pump else 0.0
        tuning = p.tuning.frequency(band, code, self.temperature if temperature is None else temperature)
        frequency = tuning + (1 - p.d) * proportional + p.d * self.held
        if frequency <= 0:
            raise ModelError(f"oscillator frequency {frequency:.6g} Hz at band {band}, code {code}")
        self.held = proportional

        # phase
        if not self.started:
            self._schedule(start + error, frequency)
        if error >= period:
            # the pfd still holds up at the next reference edge and ignores it,
            # so the same feedback edge is compared against that edge
            after = error - period
        else:
            after = error + self.n / frequency - period
            rise = self._schedule(start + error + self.n / frequency, frequency)
            # a feedback edge that comes while the pfd holds down is ignored
            while after <= -T_REF:
                after += self.n / frequency
                rise = self._schedule(rise, frequency)
        self.error = after

        # sampler reads the feedback level, high is early
        early = self.level(start + p.sampler_offset)

        # feedback transitions of this period, relative to the reference edge
        feedback = []
        if not self.started:
            while self.transitions and self.transitions[0][0] < start:
                self.transitions.popleft()
            if not self.transitions or self.transitions[0][0] > start:
                feedback.append((0.0, int(self.level(start))))
            self.started = True
        latest = 0.0
        while self.transitions and self.transitions[0][0] < start + period:
            time, level = self.transitions.popleft()
            # an ignored edge of a fast slip can lie before this reference edge, where the
            # model learns of it; it is sent at once, 5 ps apart, so that the edge count stays exact
            latest = max(time - start, latest + 5e-12 if feedback else 0.0)
            feedback.append((latest, level))
        self.index += 1
        return Update(seen, early, frequency, feedback)


class Integrator:
    def __init__(self, code=512, gain_step=0, early=False, gain_floor=FINAL_STEP, gear_run=GEAR_RUN):
        """early is the decision that fills the synchroniser, or None for the reset state that holds no decision."""
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} outside 0 to {CODES - 1}")
        if not 0 <= gain_step < len(GAINS) or not 0 <= gain_floor < len(GAINS):
            raise ModelError(f"gain step {gain_step} or floor {gain_floor} outside 0 to {len(GAINS) - 1}")
        self.accumulator = code << FRACTION_BITS
        self.turn = self.accumulator
        self.turn_new = self.accumulator
        self.turn_valid = False
        self.pending = False
        self.residue = 0
        self.code = code
        self.gain_step = gain_step
        self.gain_floor = gain_floor
        self.gear_run = gear_run
        self.stage = bool(early)
        self.synced = bool(early)
        self.stage_valid = early is not None
        self.synced_valid = early is not None
        self.last = bool(early)
        self.seen = False
        self.run = 0
        self.skip = False
        self.quiet = QUIET_FULL

    def clock(self, early, enable=True, restart=False, load=False, preset=0, regular=True):
        """One reference edge, with the inputs seen at the edge; returns the code after it.

        regular says that the feedback count rose by exactly one in the update before the edge."""
        top = (CODES << FRACTION_BITS) - 1
        mask = (1 << FRACTION_BITS) - 1
        run_top = (1 << max(self.gear_run, 1).bit_length()) - 1

        # gain schedule, where a reversal counts only after QUIET_FULL + 1 updates of regular counts
        slip_free = self.quiet == QUIET_FULL and regular
        reversal = enable and self.seen and self.synced != self.last
        counted = reversal and slip_free and not self.skip
        same = enable and self.seen and self.synced == self.last
        gear = same and self.run == self.gear_run - 1 and self.gain_step > GEAR_STEP
        # a counted reversal steps the gain down one update later, once its own update's count came in regular
        confirmed = self.pending and regular and enable
        gain_step = self.gain_step
        step_down = False
        if restart:
            gain_step = 0
        elif gain_step > self.gain_floor:
            gain_step = self.gain_floor
        elif gear:
            gain_step = GEAR_STEP
        elif confirmed and gain_step < self.gain_floor:
            gain_step += 1
            step_down = True
        gain = GAINS[gain_step]

        # accumulator, late raises the code, a step-down after a turning point lands on the last two turning points'
        # midpoint, except the one to the final step
        if load:
            accumulator = preset << FRACTION_BITS
        elif not enable:
            accumulator = self.accumulator
        elif step_down and self.turn_valid and gain_step != FINAL_STEP:
            accumulator = (self.turn + self.turn_new) >> 1
        elif self.synced:
            accumulator = max(self.accumulator - gain, 0)
        else:
            accumulator = min(self.accumulator + gain, top)

        # delta-sigma on the fraction
        fraction = self.residue + (accumulator & mask)
        self.code = min((accumulator >> FRACTION_BITS) + (fraction >> FRACTION_BITS), CODES - 1)
        self.residue = 0 if load else fraction & mask

        # registers
        turn_new = self.accumulator if counted else self.turn_new
        if load:
            self.turn = preset << FRACTION_BITS
            self.turn_valid = False
        elif restart or gear:
            self.turn_valid = False
        elif confirmed:
            self.turn = self.turn_new
            self.turn_valid = True
        self.turn_new = turn_new
        self.pending = counted and not restart and not load
        self.accumulator = accumulator
        if restart:
            self.skip = False
        elif reversal or not regular:
            self.skip = not slip_free
        if restart:
            self.seen = False
            self.run = 0
        elif enable and self.synced_valid:
            self.seen = True
            self.last = self.synced
            self.run = min(self.run + 1, run_top) if same else 1
        self.quiet = 0 if not regular else min(self.quiet + 1, QUIET_FULL)
        self.gain_step = gain_step
        self.synced = self.stage
        self.synced_valid = self.stage_valid
        self.stage = bool(early)
        self.stage_valid = True
        return self.code


class Loop:
    def __init__(self, parameters, n, band, code, error, temperature, gain_step=0, gain_floor=FINAL_STEP, from_reset=False,
                 reference=None):
        """from_reset starts the integrator as the RTL leaves its reset half an update after the step, else
        its synchroniser starts full of the first decision, as after a run at this error. reference is the plant's."""
        self.plant = Plant(parameters, n, temperature, error, reference)
        self.band = band
        early = None if from_reset else error < parameters.sampler_offset
        self.integrator = Integrator(code, gain_step, early=early, gain_floor=gain_floor)
        self.code = code
        # the logic sees an update's feedback count through its synchroniser and a register three edges later
        self.counts = deque([True, True, True], maxlen=3)

    def run(self, updates, enable=True):
        """enable=False holds the accumulator, which leaves the proportional path alone."""
        names = ("error", "early", "code", "gain_step", "frequency")
        result = {name: np.zeros(updates) for name in names}
        result["early"] = np.zeros(updates, dtype=bool)
        result["code"] = np.zeros(updates, dtype=int)
        result["gain_step"] = np.zeros(updates, dtype=int)
        for k in range(updates):
            update = self.plant.update(self.band, self.code, True)
            result["error"][k] = update.error
            result["early"][k] = update.early
            result["code"][k] = self.code
            result["gain_step"][k] = self.integrator.gain_step
            result["frequency"][k] = update.frequency
            regular = self.counts[0]
            # the first update also carries the feedback's level at the start, which is no edge
            falls = [time for time, level in update.feedback if level == 0 and (time > 0 or self.plant.index > 1)]
            self.counts.append(len(falls) == 1)
            self.code = self.integrator.clock(update.early, enable=enable, regular=regular)
        return result


def transfer(parameters, f0, frequencies):
    """Closed-loop jitter transfer of the proportional path with its delay d, integral path neglected."""
    a = loop_gain(parameters, f0)
    d = parameters.d
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) * T_REF)
    return a * ((1 - d) * z + d) / (z * z + (a * (1 - d) - 1) * z + a * d)


def peaking_db(parameters, f0, points=4001):
    frequencies = np.linspace(0, F_REF / 2, points)
    # H(1) = 1, so rounding below 0 dB at dc is not a result
    return max(float(np.max(20 * np.log10(np.abs(transfer(parameters, f0, frequencies))))), 0.0)


# a transfer run settles this many updates, then is read over whole periods of the modulation
TRANSFER_SETTLE = 2048
TRANSFER_UPDATES = 4000


def tone_ratio(output, reference, frequency):
    """Component of output at frequency over that of reference, two phase sequences of one sample an update."""
    output = np.asarray(output, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if output.ndim != 1 or output.shape != reference.shape or output.size < 2:
        raise ModelError(f"need two phase sequences of one length, got shapes {output.shape} and {reference.shape}")
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(reference)):
        raise ModelError("a phase sample is not finite")
    frequency = _number(frequency, "modulation frequency")
    periods = frequency * T_REF * output.size
    if not 0 < frequency < F_REF / 2 or abs(periods - round(periods)) > 1e-6:
        raise ModelError(f"{frequency:.6g} Hz does not fill whole periods in {output.size} updates below f_ref/2")
    basis = np.exp(-2j * np.pi * frequency * T_REF * np.arange(output.size))
    tone = reference @ basis
    if abs(tone) <= 1e-6 * np.sum(np.abs(reference)):
        raise ModelError(f"the reference holds no tone at {frequency:.6g} Hz")
    return complex(output @ basis / tone)


def jitter_transfer(parameters, n, band, temperature, frequencies, amplitude, code=None, settle=TRANSFER_SETTLE,
                    updates=TRANSFER_UPDATES, integrate=True):
    """Output phase over reference phase of the locked loop at each modulation frequency, and the gear-ups seen.

    Each frequency is a run of its own from a zero error at the balance code (or code) and the final gain step,
    with the reference's phase amplitude sin(2 pi f k T) at update k. integrate=False holds the accumulator."""
    amplitude = _number(amplitude, "amplitude")
    if not 0 < amplitude < T_REF / 8:
        raise ModelError(f"amplitude {amplitude:.6g} s outside 0 to T/8")
    frequencies = _numbers(frequencies.tolist() if isinstance(frequencies, np.ndarray) else frequencies, "frequencies")
    if not frequencies:
        raise ModelError("no modulation frequency given")
    if code is None:
        code = int(balance_code(parameters.tuning, band, n, temperature))
    window = np.arange(settle, settle + updates)
    transfers = []
    gear_ups = 0
    for frequency in frequencies:
        phases = amplitude * np.sin(2 * np.pi * frequency * T_REF * window)
        # checked before the run, so that a garbled frequency costs nothing
        tone_ratio(phases, phases, frequency)

        def reference(index, frequency=frequency):
            return amplitude * math.sin(2 * math.pi * frequency * T_REF * index)

        loop = Loop(parameters, n, band, code, 0.0, temperature, gain_step=FINAL_STEP, gain_floor=FINAL_STEP, reference=reference)
        result = loop.run(settle + updates, enable=integrate)
        transfers.append(tone_ratio(result["error"][settle:] + phases, phases, frequency))
        gear_ups += int(np.sum(np.diff(result["gain_step"]) < 0))
    return {"transfer": np.array(transfers), "gear_ups": gear_ups}


def transfer_peak(frequencies, transfers):
    """Largest gain in dB of a measured transfer and the frequency where it lies, with no clamp at 0 dB."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.abs(np.asarray(transfers, dtype=complex))
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or not frequencies.size:
        raise ModelError(f"need one transfer a frequency, got shapes {frequencies.shape} and {gains.shape}")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(gains)) or not np.all(gains > 0):
        raise ModelError("a frequency or transfer is not finite, or a transfer is zero")
    index = int(np.argmax(gains))
    return float(20 * np.log10(gains[index])), float(frequencies[index])


def largest_tone(errors, f_ref, f_out):
    """Largest tone of a phase error sequence, in dBc at the output, with a flat-top window."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 64 or not np.all(np.isfinite(errors)):
        raise ModelError("the phase error sequence needs at least 64 finite samples")
    k = np.arange(errors.size)
    phase = 2 * np.pi * k / errors.size
    window = (0.21557895 - 0.41663158 * np.cos(phase) + 0.277263158 * np.cos(2 * phase)
              - 0.083578947 * np.cos(3 * phase) + 0.006947368 * np.cos(4 * phase))
    spectrum = 2 * np.abs(np.fft.rfft((errors - errors.mean()) * window)) / window.sum()
    # the window's main lobe is five bins wide, so the bins next to zero carry the mean's residue
    spectrum[:5] = 0
    index = int(np.argmax(spectrum))
    amplitude = spectrum[index]
    dbc = float(20 * np.log10(np.pi * f_out * amplitude)) if amplitude > 0 else float("-inf")
    return dbc, index * f_ref / errors.size


def balance_code(tuning, band, n, temperature):
    """Lowest code, with its fraction, at which band runs at N f_ref."""
    target = n * F_REF
    below = tuning.frequency(band, 0, temperature) - target
    for code in range(1, CODES):
        above = tuning.frequency(band, code, temperature) - target
        if below < 0 <= above:
            return code - 1 + -below / (above - below)
        below = above
    raise ModelError(f"band {band} does not reach {target / 1e9:g} GHz at {temperature} C")


def limit_cycle(parameters, n, band, temperature, code=None, updates=8192, settle=2048, gain_step=FINAL_STEP):
    """Phase error rms and mean in ps, and the largest tone in dBc, of the locked loop held at one gain step."""
    if code is None:
        code = int(balance_code(parameters.tuning, band, n, temperature))
    loop = Loop(parameters, n, band, code, 0.0, temperature, gain_step=gain_step, gain_floor=gain_step)
    result = loop.run(settle + updates)
    errors = result["error"][settle:]
    tone, tone_hz = largest_tone(errors, F_REF, n * F_REF)
    rms = float(np.sqrt(np.mean((errors - errors.mean()) ** 2)))
    return {"rms_ps": rms * 1e12, "mean_ps": float(errors.mean() * 1e12), "tone_dbc": tone, "tone_hz": tone_hz,
            "longest_run": longest_run(result["early"][settle:]), "gear_ups": int(np.sum(np.diff(result["gain_step"]) < 0))}


def longest_run(decisions):
    """Most decisions of one sign in a row."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.ndim != 1 or not decisions.size:
        raise ModelError("the decision sequence is empty")
    changes = np.flatnonzero(np.diff(decisions.astype(int)) != 0)
    edges = np.concatenate(([-1], changes, [decisions.size - 1]))
    return int(np.max(np.diff(edges)))
