# ==============================================================================
# logic_model.py           Bit-by-bit model of the transmitter logic
# ==============================================================================

"""Cycle model of rtl/kazel_logic.sv.

Each register of the RTL has an attribute of the same name here, except the
results of the two halves (previous, valid, target), which are lists indexed
by side (0 pull-up, 1 pull-down), the strobe flop cmp_clk, which always
equals count[2] and rep_en, and the read data, which is the port reg_rdata.
clkb_edge() and word_edge() give their values after one rising edge of clkb
and of the word clock, so a comparison needs no tolerance.
"""

# ------------------------------------------------------------------------------
# Registers and states
# ------------------------------------------------------------------------------

CTRL, CODES, STATUS, TIMEOUT, CAL_INTERVAL = 0, 1, 2, 3, 4

IDLE, PU_SEARCH, PU_APPLY, PD_SEARCH, PD_APPLY, RUN, FAULT = range(7)
STATES = ("idle", "pu_search", "pu_apply", "pd_search", "pd_apply", "run", "fault")
BRING_UP_STATES = (PU_SEARCH, PU_APPLY, PD_SEARCH, PD_APPLY)

LIMIT      = 64      # decisions a search may take without a flip
INTERVAL   = 1024    # words between search starts in operation
LEAD       = 16      # words rep_en leads a search start in operation
STROBE     = 8       # words a comparator strobe period
VOTES      = 4       # strobes a decision
RESET_CODE = 7
SATURATED  = 0xFFFF

MASK31 = (1 << 31) - 1


def ctrl_word(enable=1, external=0, long=0, tap=0, cal_enable=1, background=1):
    """CTRL register value from its fields."""
    return (enable & 1) | (external & 1) << 1 | (long & 1) << 2 | (tap & 7) << 3 \
        | (cal_enable & 1) << 6 | (background & 1) << 7


def thermometer(tap):
    return (0b1111 >> (4 - tap)) & 0b1111


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def prbs_advance(history, long):
    """Next 16 bits (bit 0 first) and the new history; history bit k is the bit sent k + 1 ago."""
    bits = 0
    for i in range(16):
        if long:
            fresh = ((history >> 27) ^ (history >> 30)) & 1
        else:
            fresh = ((history >> 5) ^ (history >> 6)) & 1
        bits |= fresh << i
        history = ((history << 1) | fresh) & MASK31
    return bits, history


def prbs_reference(order, count):
    """First count bits of PRBS7 or PRBS31 from an all-ones start, by the recurrence."""
    taps = {7: (6, 7), 31: (28, 31)}[order]
    sent = [1] * 31
    out = []
    for _ in range(count):
        fresh = sent[-taps[0]] ^ sent[-taps[1]]
        sent.append(fresh)
        out.append(fresh)
    return out


# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

class Logic:
    """Registers of kazel_logic after reset; inputs are attributes set between edges."""

    def __init__(self):
        # inputs
        self.cmp_out = 0
        self.word = 0
        self.reg_addr = 0
        self.reg_wdata = 0
        self.reg_we = 0

        # clocks
        self.clkw = 0
        self.phase = 0
        self.count = 0

        # data path
        self.history = MASK31
        self.word_in = 0
        self.data = 0
        self.upper = 0
        self.dm = 0
        self.dp = 0

        # registers
        self.enable = 1
        self.external = 0
        self.long = 0
        self.tap = 0
        self.cal_enable = 1
        self.background = 1
        self.limit = LIMIT
        self.interval = INTERVAL
        self.post = 0
        self.reg_rdata = 0

        # synchroniser
        self.meta = 0
        self.cmp = 0

        # zcal
        self.busy = 0
        self.done = 0
        self.side = 0
        self.calsel = 0
        self.votes = 0
        self.highs = 0
        self.decisions = 0
        self.first = 1
        self.last_weak = 0
        self.halving = 0
        self.apu = RESET_CODE
        self.bpd = RESET_CODE
        self.ahalf = 0
        self.bhalf = 0
        self.flag_pu = 0
        self.flag_pd = 0
        self.previous = [RESET_CODE, RESET_CODE]
        self.valid = [0, 0]
        self.target = [RESET_CODE, RESET_CODE]
        self.pu = RESET_CODE
        self.pd = RESET_CODE

        # sequencer
        self.state = IDLE
        self.next_side = 0
        self.en = 0
        self.elapsed = 0
        self.lead = 0
        self.rep_en = 0

    # --------------------------------------------------------------------------
    # Combinational outputs
    # --------------------------------------------------------------------------

    @property
    def cmp_clk(self):
        return (self.count >> 2) & self.rep_en

    @property
    def tick(self):
        return int(self.count == STROBE - 1)

    @property
    def bpu(self):
        return self.pu

    @property
    def cal_timeout(self):
        return self.flag_pu | self.flag_pd

    @property
    def settled(self):
        return int((self.flag_pu or self.pu == self.target[0])
                   and (self.flag_pu or self.flag_pd or self.pd == self.target[1]))

    @property
    def tracking(self):
        return int(bool(self.cal_enable and self.background))

    @property
    def start(self):
        return int(self.state in (PU_SEARCH, PD_SEARCH)
                   or (self.state == RUN and self.tracking and self.rep_en and self.lead == 1))

    @property
    def next_state(self):
        state, done = self.state, self.done
        if state == IDLE:
            return PU_SEARCH if self.cal_enable else RUN
        if state == PU_SEARCH and done:
            return FAULT if self.flag_pu else PU_APPLY
        if state == PU_APPLY and self.settled:
            return PD_SEARCH
        if state == PD_SEARCH and done:
            return FAULT if self.flag_pd else PD_APPLY
        if state == PD_APPLY and self.settled:
            return RUN
        if state in (PU_SEARCH, PU_APPLY, PD_SEARCH, PD_APPLY, RUN):
            return state
        return FAULT

    @property
    def due(self):
        """A search would start at least the interval after the last one if rep_en rose now."""
        return int(self.elapsed + LEAD + 1 >= self.interval)

    @property
    def rep_en_next(self):
        if self.state != RUN:
            return int(self.next_state in BRING_UP_STATES)
        if self.rep_en:
            return int(not self.done and bool(self.busy or self.tracking))
        return int(bool(self.tracking and self.tick and self.due and not self.busy))

    @property
    def start_side(self):
        if self.state == PU_SEARCH:
            return 0
        if self.state == PD_SEARCH:
            return 1
        return self.next_side

    @property
    def selected(self):
        """Register at reg_addr, which the next word edge takes as the read data."""
        if self.reg_addr == CTRL:
            return ctrl_word(self.enable, self.external, self.long, self.tap, self.cal_enable,
                             self.background)
        if self.reg_addr == CODES:
            return self.pu | self.pd << 4 | self.apu << 8 | self.bpd << 12
        if self.reg_addr == STATUS:
            return self.state | int(self.state == RUN) << 3 | self.cal_timeout << 4 \
                | self.flag_pu << 5 | self.flag_pd << 6
        if self.reg_addr == TIMEOUT:
            return self.limit
        if self.reg_addr == CAL_INTERVAL:
            return self.interval
        return 0

    def outputs(self):
        """Every output port of kazel_logic but the bytes."""
        return {name: int(getattr(self, name)) for name in OUTPUTS}

    # --------------------------------------------------------------------------
    # Edges
    # --------------------------------------------------------------------------

    def clkb_edge(self):
        """One rising edge of clkb; the word clock rises on every second one."""
        following = (self.data & 0xFF) if self.phase else self.upper
        if self.phase:
            self.upper = self.data >> 8
        if self.tap or self.post:
            self.dp = ((following << 1) & 0xFF) | (self.dm >> 7)
        else:
            self.dp = 0
        self.dm = following
        self.phase ^= 1
        self.clkw ^= 1
        if self.clkw:
            self.word_edge()

    def word_edge(self):
        """One rising edge of the word clock, every register from its value before the edge."""
        tick, start, start_side = self.tick, self.start, self.start_side
        direct = int(self.state != RUN)
        done, state, next_state = self.done, self.state, self.next_state
        busy, rep_en, rep_en_next = self.busy, self.rep_en, self.rep_en_next
        launch = start and tick and not busy
        flag_pu, flag_pd = self.flag_pu, self.flag_pd
        target = list(self.target)
        enable, tap = self.enable, self.tap
        selected = self.selected

        # data path
        pattern, self.history = prbs_advance(self.history, self.long)
        self.data = self.word_in if self.external else pattern
        self.word_in = self.word & 0xFFFF

        # calibration, then the synchroniser that feeds it
        self.search(tick, start, start_side, direct)
        self.cmp, self.meta = self.meta, self.cmp_out & 1

        # applied codes, one LSB a word
        if not flag_pu:
            self.pu += (self.pu < target[0]) - (self.pu > target[0])
            if not flag_pd:
                self.pd += (self.pd < target[1]) - (self.pd > target[1])

        # sequencer
        self.en = int(bool(enable) and state == RUN)
        if state == RUN and done:
            self.next_side ^= 1
        self.state = next_state

        # search interval and replica enable
        if launch or (next_state == RUN and state != RUN):
            self.elapsed = 0
        elif self.elapsed != SATURATED:
            self.elapsed += 1
        if not rep_en:
            self.lead = 0
        elif tick and not busy and self.lead != 3:
            self.lead += 1
        self.rep_en = rep_en_next

        # registers
        self.post = thermometer(tap)
        self.reg_rdata = selected
        if self.reg_we:
            data = self.reg_wdata
            if self.reg_addr == CTRL:
                self.enable = data & 1
                self.external = (data >> 1) & 1
                self.long = (data >> 2) & 1
                self.tap = min((data >> 3) & 7, 4)
                self.cal_enable = (data >> 6) & 1
                self.background = (data >> 7) & 1
            elif self.reg_addr == TIMEOUT:
                self.limit = data & 0x7F
            elif self.reg_addr == CAL_INTERVAL:
                self.interval = data & 0xFFFF

        self.count = (self.count + 1) % STROBE

    def search(self, tick, start, start_side, direct):
        """zcal's search register updates for one word edge."""
        self.done = 0
        if not self.busy:
            if start and tick:
                self.busy = 1
                self.side = self.calsel = start_side
                self.votes = self.highs = self.decisions = 0
                self.first = 1
                self.halving = 0
                if start_side:
                    self.bpd = self.pd
                else:
                    self.apu = self.pu
            return
        if not tick:
            return

        # The pull-up is weak while calpad sits below vref, the pull-down
        # while calmid sits above it.
        weak_sample = self.cmp if self.side else 1 - self.cmp
        ones = self.highs + weak_sample
        if self.votes != VOTES - 1:
            self.votes += 1
            self.highs = ones
            return

        weak = int(ones >= 3)
        side = self.side
        code = self.bpd if side else self.apu
        flip = (not self.first) and weak != self.last_weak
        self.votes = self.highs = 0
        self.first = 0
        self.last_weak = weak

        if self.halving:
            report = code + 1 if weak else code
            end_code = report in (0, 15)
            self.busy, self.done = 0, 1
            self.ahalf = self.bhalf = 0
            agreed = self.valid[side] and self.previous[side] == report
            if side:
                self.flag_pd = int(end_code)
            else:
                self.flag_pu = int(end_code)
            self.valid[side] = int(not end_code)
            self.previous[side] = report
            if not end_code and (direct or agreed):
                self.target[side] = report
        elif flip:
            self.halving = 1
            lower = code if weak else code - 1
            if side:
                self.bpd, self.bhalf = lower, 1
            else:
                self.apu, self.ahalf = lower, 1
        else:
            self.decisions = (self.decisions + 1) & 0x7F
            timed_out = (weak and code == 15) or (not weak and code == 0) \
                or self.decisions >= self.limit
            if timed_out:
                self.busy, self.done = 0, 1
                if side:
                    self.flag_pd = 1
                else:
                    self.flag_pu = 1
                self.valid[side] = 0
            else:
                step = 1 if weak else -1
                if side:
                    self.bpd += step
                else:
                    self.apu += step


OUTPUTS = ("pu", "pd", "post", "en", "apu", "ahalf", "bpu", "bpd", "bhalf", "calsel", "cmp_clk",
           "rep_en", "cal_timeout", "reg_rdata")
