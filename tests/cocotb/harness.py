import json
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from kutqa import cosim, model, plant

OUTPUTS = ("reg_rdata", "tx_word", "dcc_a", "dcc_b", "dcc_en", "dcc_search", "skew0", "skew90", "dqs0_delay",
           "dqs90_delay", "ec_sel", "ec_inv", "ec_rstb", "di_mode", "di_half", "di_swap", "di_win", "di_rst", "dc_clk",
           "done", "fail", "trained", "fail_cause")
SETTINGS = ("dcc_a", "dcc_b", "dcc_search", "skew0", "skew90", "ec_sel", "ec_inv", "ec_rstb", "di_mode", "di_swap",
            "di_half")

# line words between a word's launch and the rx word that holds it: the retimer, the line and rx_deser
LAG = 2
# clk125 comes from clk250 through a divider, so its edges follow clk250's
DIVIDER_PS = 200
# det_comp's latch settles this long after dc_clk rises, within the input period before det_q is taken
DETECTOR_PS = 500
# rx_deser's outputs settle this long before rxclk rises
SETUP_PS = 100
LINE_BITS = 1 << 20
# a link without its stated jitter and noise
QUIET = {"launch_jitter_ps": 0.0, "strobe_jitter_ps": 0.0, "noise_mv": 0.0}


class BenchError(AssertionError):
    pass


def load_blocks():
    return json.loads(Path(cosim.environment_value("blocks")).read_text())


def write_figures(**figures):
    """Add figures to the file that the run hands back (read-modify-write, cases run one after another)."""
    path = Path(cosim.environment_value("result"))
    stored = json.loads(path.read_text()) if path.is_file() else {}
    stored.update(figures)
    path.write_text(json.dumps(stored, indent=1))


def shifted_strobes(blocks, extra_ps):
    """A copy of the blocks with every strobe delay table later by extra_ps."""
    copy = dict(blocks)
    keys = [f"{prefix}{strobe}.strobe_{edge}_ps" for prefix in ("receive.", "receive.half.")
            for strobe in model.STROBES for edge in ("rise", "fall")]
    missing = [key for key in keys[:4] if key not in copy]
    if missing:
        raise BenchError(f"the strobe offset needs the flat keys {', '.join(missing)}")
    for key in keys:
        if key in copy:
            copy[key] = [value + extra_ps for value in copy[key]]
    return copy


def restepped(blocks, step_ps):
    """A copy of the blocks with every strobe delay table stepping step_ps a code from its own code-0 delay."""
    copy = dict(blocks)
    keys = [f"{prefix}{strobe}.strobe_{edge}_ps" for prefix in ("receive.", "receive.half.")
            for strobe in model.STROBES for edge in ("rise", "fall")]
    missing = [key for key in keys if key not in copy]
    if missing:
        raise BenchError(f"the strobe step needs the flat keys {', '.join(missing)}")
    for key in keys:
        copy[key] = [copy[key][0] + step_ps * code for code in range(len(copy[key]))]
    return copy


class Link:
    """LinkPlant at the clock's codes; with a path offset on a strobe, that strobe's samplers (0 and 2 on dqs0, 1
    and 3 on dqs90) come from a plant whose strobe delays are later by the offset."""

    def __init__(self, blocks, rate, clock, seed, dqs0_path_ps, dqs90_path_ps, quiet=False):
        plants = {}
        for offset in {dqs0_path_ps, dqs90_path_ps}:
            shifted = shifted_strobes(blocks, offset) if offset else blocks
            plants[offset] = plant.LinkPlant(shifted, rate, clock, seed, **(QUIET if quiet else {}))
        self.plants = (plants[dqs0_path_ps], plants[dqs90_path_ps])

    def word(self, bits, index, dqs0, dqs90):
        first = self.plants[0].word(bits, index, dqs0, dqs90)
        if self.plants[1] is self.plants[0]:
            return first
        second = self.plants[1].word(bits, index, dqs0, dqs90)
        return [second[place] if place % 2 else first[place] for place in range(8)]


class Bench:
    def __init__(self, dut, blocks, rate=2, *, seed=1, inputs=None, offsets=None, stuck=None, drift=None,
                 dqs0_path_ps=0.0, dqs90_path_ps=0.0, quiet=False):
        """drift is (trigger, offsets): the detector takes the offsets from the decision numbered trigger on, or
        from the first decision made in the sequencer state named trigger. quiet leaves the link's jitter and
        noise out."""
        self.dut = dut
        self.blocks = blocks
        self.seed = seed
        self.inputs = dict(inputs or {})
        self.offsets = offsets
        self.stuck = stuck
        self.drift = drift
        self.drifting = False
        self.dqs0_path_ps = dqs0_path_ps
        self.dqs90_path_ps = dqs90_path_ps
        self.receiving = True
        self.quiet = quiet

        self.clocks = 0
        self.clock_rise_ps = 0
        self.line = np.zeros(LINE_BITS, dtype=np.int64)
        self.sent = 0
        self.line_words = 0
        self.rx_index = 0
        self.received = []
        self.decisions = []
        self.faults = []
        self.unknown = set()
        self.sample = {}
        self.previous = []
        self.done_clocks = []
        self.trained_clocks = []
        self.done_and_fail = []
        self.overlaps = []
        self.starts = []
        self.train_starts = []
        self.sweeps = {}
        self.link = None
        self.link_codes = None
        self.clock250 = None
        self.clock125 = None
        self.tasks = []
        self.set_rate(rate)

    # setup

    def set_rate(self, rate):
        self.rate = rate
        self.period_ps = model.period_ps(rate)
        self.strobe_rise = model.read_link(self.blocks, rate).strobe_rise["dqs0"]
        self.clock_plant = plant.ClockPlant(self.blocks, rate, seed=self.seed, offsets=self.offsets, **self.inputs)
        self.drifted = None
        if self.drift is not None:
            offsets = dict(self.offsets or {})
            offsets.update(self.drift[1])
            self.drifted = plant.ClockPlant(self.blocks, rate, seed=self.seed, offsets=offsets, **self.inputs)
        self.link = None
        self.link_codes = None

    async def start(self, reset_clocks=10):
        """Drive known inputs, hold reset with the clocks running, start the monitors and release reset."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.det_q.value = 0 if self.stuck is None else self.stuck
        dut.rx_word.value = 0
        dut.rxclk.value = 0
        dut.clk125.value = 0
        dut.clk250.value = 0
        await Timer(1, unit="ns")
        await self.start_clocks()
        for task in (self.count_edges, self.monitor, self.comparator_clock, self.transmit, self.detector,
                     self.dividers):
            self.tasks.append(cocotb.start_soon(self.guarded(task)))
        for _ in range(reset_clocks):
            await FallingEdge(dut.clk125)
        dut.rst_n.value = 1
        self.reset_clock = self.clocks
        for _ in range(3):
            await FallingEdge(dut.clk125)

    async def start_clocks(self):
        period250 = 2 * self.period_ps
        self.clock250 = Clock(self.dut.clk250, period250, unit="ps")
        self.clock250.start(start_high=True)
        await Timer(DIVIDER_PS, unit="ps")
        self.clock125 = Clock(self.dut.clk125, 2 * period250, unit="ps")
        self.clock125.start(start_high=True)

    async def change_rate(self, rate):
        """Stop the input clocks, change the rate of the plants and restart at the new period."""
        await FallingEdge(self.dut.clk125)
        self.clock125.stop()
        self.clock250.stop()
        self.dut.clk125.value = 0
        self.dut.clk250.value = 0
        await Timer(2 * self.period_ps, unit="ps")
        self.set_rate(rate)
        await self.start_clocks()

    async def stop(self):
        """Reset the logic and end this bench's clocks and monitors, so that another bench can start."""
        self.dut.rst_n.value = 0
        for task in self.tasks:
            task.cancel()
        self.clock125.stop()
        self.clock250.stop()
        await Timer(4 * self.period_ps, unit="ps")
        self.dut.rxclk.value = 0

    async def guarded(self, task):
        try:
            await task()
        except Exception as error:
            self.faults.append(f"{task.__name__}: {type(error).__name__}: {error}")
            raise

    def set_paths(self, dqs0_ps, dqs90_ps):
        """Move the two strobe paths; the link plant is rebuilt for the next word."""
        self.dqs0_path_ps, self.dqs90_path_ps = dqs0_ps, dqs90_ps
        self.link_codes = None

    # monitors

    def value(self, name):
        handle = getattr(self.dut, name)
        value = handle.value
        if not value.is_resolvable:
            self.unknown.add(name)
            return None
        return int(value)

    async def count_edges(self):
        while True:
            await RisingEdge(self.dut.clk125)
            self.clocks += 1
            self.clock_rise_ps = get_sim_time("ps")

    async def monitor(self):
        """Sample every output in the middle of each word clock, where di_win lasts one word clock and dc_clk is
        low, and keep the words that the receive FIFO hands to the checkers and the outcome of each swept code."""
        dut = self.dut
        while True:
            await FallingEdge(dut.clk125)
            sample = {name: self.value(name) for name in OUTPUTS}
            self.sample = sample
            if sample["done"]:
                self.done_clocks.append(self.clocks)
            if sample["trained"]:
                self.trained_clocks.append(self.clocks)
            if sample["done"] and sample["fail"]:
                self.done_and_fail.append(self.clocks)
            if self.internal("sequencer.busy") and self.internal("trainer.busy"):
                self.overlaps.append(self.clocks)
            if self.internal("start_accepted"):
                self.starts.append(self.clocks)
            if self.internal("training_start"):
                self.train_starts.append(self.clocks)
            if self.internal("trainer.evaluate"):
                self.record_sweep()
            if self.value_internal("valid"):
                training = int(dut.trainer.state.value)
                self.received.append((self.clocks, self.value_internal("word"), cosim.TRAINING_STATES[training]))
            if sample["di_win"] and self.previous and self.previous[-1]["di_win"]:
                self.faults.append(f"di_win high for more than one word clock at {self.clocks}")
            if sample["dc_clk"]:
                self.faults.append(f"dc_clk high in the middle of word clock {self.clocks}")
            self.previous = (self.previous + [sample])[-3:]

    def record_sweep(self):
        """Keep the outcome of each code that a strobe sweep evaluates, by rate and sweep, the last sweep only."""
        state = cosim.TRAINING_STATES[self.internal("trainer.state")]
        if state not in ("sweep0", "sweep90"):
            return
        code = self.internal("trainer.code")
        sweep = self.sweeps.setdefault((self.rate, state), [])
        if code == 0:
            sweep.clear()
        if code != len(sweep):
            raise BenchError(f"the {state} sweep evaluated code {code} after {len(sweep)} codes")
        sweep.append(self.internal("trainer.passing"))

    def value_internal(self, name):
        return self.internal(f"receive.{name}")

    def internal(self, path):
        """A signal inside kutqa_logic by its dotted path, which must be known."""
        handle = self.dut
        for part in path.split("."):
            handle = getattr(handle, part)
        value = handle.value
        if not value.is_resolvable:
            raise BenchError(f"{path} is unknown at word clock {self.clocks}")
        return int(value)

    async def comparator_clock(self):
        """A decision is reset, one word clock of window, then the latch word, with every setting held throughout.
        dc_clk rises three quarters into the latch word and falls in the next word, and det_q is taken at the edge
        that ends the latch word, one input period after dc_clk rose; the bench's clk125 lags clk250 by
        DIVIDER_PS."""
        dut = self.dut
        while True:
            await RisingEdge(dut.dc_clk)
            rose, clocks = get_sim_time("ps"), self.clocks
            into = rose - self.clock_rise_ps
            if abs(into + DIVIDER_PS - 3 * self.period_ps) > 1:
                self.faults.append(f"dc_clk rose {into} ps into word clock {clocks}, not three quarters of a word "
                                   "after the clk250 edge that starts it")
            settings = {name: self.value(name) for name in SETTINGS}
            if len(self.previous) < 3:
                self.faults.append(f"decision at word clock {clocks} before three word clocks were sampled")
            else:
                reset, window, latch = self.previous
                held = all(settings[name] is not None and settings[name] == latch[name] == window[name] == reset[name]
                           for name in SETTINGS)
                ordered = (reset["di_rst"] and not reset["di_win"] and window["di_win"] and not window["di_rst"]
                           and not latch["di_win"] and not latch["di_rst"])
                if not (held and ordered):
                    self.faults.append(f"decision at word clock {clocks} without reset, window, latch and held "
                                       "settings")
            await FallingEdge(dut.dc_clk)
            if self.clocks != clocks + 1:
                self.faults.append(f"dc_clk rose in word clock {clocks} and fell in {self.clocks}, not the next")
            taken = self.clock_rise_ps - rose
            if abs(taken - self.period_ps) > DIVIDER_PS:
                self.faults.append(f"det_q taken {taken} ps after dc_clk rose, not one input period")

    async def dividers(self):
        while True:
            await RisingEdge(self.dut.ec_rstb)
            self.clock_plant.reset_dividers()
            if self.drifted is not None:
                self.drifted.reset_dividers()

    async def detector(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.dc_clk)
            await ReadOnly()
            settings = {name: self.value(name) for name in SETTINGS}
            if None in settings.values():
                raise BenchError(f"a detector setting is unknown at word clock {self.clocks}: {settings}")
            state = cosim.SEQUENCER_STATES[self.internal("sequencer.state")]
            detector = self.clock_plant
            if self.drift is not None:
                trigger = self.drift[0]
                if isinstance(trigger, str):
                    self.drifting = self.drifting or state == trigger
                else:
                    self.drifting = len(self.decisions) >= trigger
                if self.drifting:
                    detector = self.drifted
            q = detector.decide(dcc0=settings["dcc_a"], dcc90=settings["dcc_b"], skew0=settings["skew0"],
                                skew90=settings["skew90"], sel=settings["ec_sel"], inv=settings["ec_inv"],
                                mode=settings["di_mode"], swap=settings["di_swap"], half=settings["di_half"],
                                search=settings["dcc_search"])
            self.decisions.append((self.clocks, settings, q, state))
            clocks = self.clocks
            await Timer(DETECTOR_PS, unit="ps")
            dut.det_q.value = q if self.stuck is None else self.stuck
            if self.clocks != clocks:
                self.faults.append(f"det_q of the decision at word clock {clocks} settled after the edge that "
                                   "takes it")

    async def transmit(self):
        """Each clk250 word goes on the line while the clocks run; each line word past the lag brings an rx word."""
        dut = self.dut
        while True:
            await FallingEdge(dut.clk250)
            enable, word = self.value("dcc_en"), self.value("tx_word")
            if enable is None:
                raise BenchError(f"dcc_en is unknown at word clock {self.clocks}")
            if not enable:
                continue
            if word is None:
                raise BenchError(f"tx_word is unknown while the clocks run, word clock {self.clocks}")
            self.line[self.sent:self.sent + 8] = [(word >> place) & 1 for place in range(8)]
            self.sent += 8
            self.line_words += 1
            if self.line_words > LAG:
                if self.receiving:
                    cocotb.start_soon(self.guarded_receive(self.rx_index))
                self.rx_index += 1

    async def guarded_receive(self, index):
        try:
            await self.receive(index)
        except Exception as error:
            self.faults.append(f"receive {index}: {type(error).__name__}: {error}")
            raise

    async def receive(self, index):
        """rx word `index` from the plant at the strobe codes now, and its rxclk edge one strobe delay later."""
        dut = self.dut
        dqs0, dqs90 = self.value("dqs0_delay"), self.value("dqs90_delay")
        if dqs0 is None or dqs90 is None:
            raise BenchError(f"a strobe code is unknown at word clock {self.clocks}")
        await Timer(round(float(self.strobe_rise[dqs0]) + self.dqs0_path_ps), unit="ps")
        bits = self.link_now().word(self.line[:self.sent], index, dqs0, dqs90)
        dut.rx_word.value = sum(bit << place for place, bit in enumerate(bits))
        await Timer(SETUP_PS, unit="ps")
        if dut.rxclk.value != 0:
            raise BenchError(f"rx word {index} would rise on an rxclk still high: the strobe delay steps too far")
        dut.rxclk.value = 1
        await Timer(self.period_ps / 2, unit="ps")
        dut.rxclk.value = 0

    def link_now(self):
        """The link plant at the clock codes now; it is rebuilt when they change."""
        codes = tuple(self.sample.get(name) for name in ("dcc_a", "dcc_b", "skew0", "skew90"))
        if None in codes:
            raise BenchError(f"a clock code is unknown at word clock {self.clocks}")
        if codes != self.link_codes:
            clock = self.clock_plant.residual(*codes)
            self.link = Link(self.blocks, self.rate, clock, self.seed, self.dqs0_path_ps, self.dqs90_path_ps,
                             self.quiet)
            self.link_codes = codes
        return self.link

    # register access

    async def write(self, address, data):
        """Write a register; the word clock count at the edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.clk125)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await RisingEdge(dut.clk125)
        await Timer(1, unit="ps")
        taken = self.clocks
        await FallingEdge(dut.clk125)
        dut.reg_write.value = 0
        return taken

    async def write_when(self, condition, address, data, limit, what, edges=1):
        """Write a register so that the edge ending the first word clock in which condition() holds takes it, and
        the edges-1 edges after it; the word clock count at the first. condition is judged in the middle of the word
        clock, on settled signals."""
        dut = self.dut
        for _ in range(limit):
            await FallingEdge(dut.clk125)
            if self.faults:
                raise BenchError("; ".join(self.faults))
            if condition():
                dut.reg_addr.value = address
                dut.reg_wdata.value = data
                dut.reg_write.value = 1
                await RisingEdge(dut.clk125)
                await Timer(1, unit="ps")
                taken = self.clocks
                for _ in range(edges - 1):
                    await RisingEdge(dut.clk125)
                await FallingEdge(dut.clk125)
                dut.reg_write.value = 0
                return taken
        raise BenchError(f"{what} did not happen within {limit} word clocks")

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk125)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk125)
        await FallingEdge(dut.clk125)
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            raise BenchError(f"register {address:#x} reads unknown")
        return int(value)

    def control(self, *, start=False, idle=False, train=True, prbs=True, clear=False, train_only=False):
        bits = (cosim.START if start else 0) | (cosim.FULL_RATE if self.rate == 2 else 0) | (cosim.IDLE if idle else 0)
        bits |= (cosim.TRAIN_ENABLE if train else 0) | (cosim.PRBS_ENABLE if prbs else 0)
        bits |= (cosim.CLEAR if clear else 0) | (cosim.TRAIN if train_only else 0)
        return bits

    async def wait_for(self, condition, limit, what):
        """Wait, one word clock at a time and at most `limit` of them, until condition(sample) holds."""
        for _ in range(limit):
            await FallingEdge(self.dut.clk125)
            await Timer(1, unit="ps")
            if self.faults:
                raise BenchError("; ".join(self.faults))
            if condition(self.sample):
                return self.clocks
        raise BenchError(f"{what} did not happen within {limit} word clocks")

    async def clocks_pass(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk125)
        if self.faults:
            raise BenchError("; ".join(self.faults))

    # results

    async def codes(self):
        """Codes at the outputs, with the divider inversion and the two skew searches from the registers."""
        result = await self.read(cosim.RESULT)
        sample = self.sample
        return {"dcc0": sample["dcc_a"], "dcc90": sample["dcc_b"], "skew0": sample["skew0"],
                "skew90": sample["skew90"], "inv": (result >> 12) & 1, "dqs0": sample["dqs0_delay"],
                "dqs90": sample["dqs90_delay"], "search_a": (result & 63) - 32, "search_b": ((result >> 6) & 63) - 32}

    async def status(self):
        state = await self.read(cosim.STATE)
        return {"done": self.sample["done"], "fail": self.sample["fail"], "fail_cause": self.sample["fail_cause"],
                "trained": self.sample["trained"], "sequencer": cosim.SEQUENCER_STATES[state & 15],
                "training": cosim.TRAINING_STATES[(state >> 4) & 7], "failed_state": (state >> 7) & 15,
                "failed_in_training": (state >> 11) & 1}

    async def set_flags(self, rate):
        """The flags word of a code set: outcome of the last correction and training run on it."""
        word = await self.read(cosim.SETS[rate] + 3)
        return {"corrected": word & 1, "trained": (word >> 1) & 1, "fail": (word >> 2) & 1,
                "fail_cause": (word >> 3) & 15, "failed_in_training": (word >> 7) & 1, "failed_state": (word >> 8) & 15}

    async def pitch(self):
        """The window pitch of each strobe kept with the 2 Gb/s set, in codes, and its valid flag."""
        word = await self.read(cosim.PITCH)
        return {"dqs0": (word & 127) / 2, "dqs90": ((word >> 7) & 127) / 2, "valid": (word >> 14) & 1}

    async def set_words(self, rate):
        """The four words of a code set as read back."""
        return [await self.read(cosim.SETS[rate] + offset) for offset in range(4)]

    def words_since(self, clock):
        return [(when, word) for when, word, _ in self.received if when > clock]

    def words_in(self, training_state):
        return [word for _, word, state in self.received if state == training_state]

    def residual(self, codes):
        return self.clock_plant.residual(codes["dcc0"], codes["dcc90"], codes["skew0"], codes["skew90"])


def report(dut, name, passed, details):
    dut._log.info("case %s: %s (%s)", name, "pass" if passed else "fail", details)
