# ==============================================================================
# ami.py                   Transmitter AMI model against the lane
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents

from kazel import lane, measure, model, spice

ROOT = spice.ROOT
SOURCE      = ROOT / "views" / "ami" / "kazel_tx.cpp"
PARAMETERS  = ROOT / "views" / "ami" / "kazel_tx.ami"
LIBRARY     = ROOT / "build" / "views" / "ami" / "kazel_tx.so"
COMPILE     = ["g++", "-std=c++17", "-O2", "-fPIC", "-shared", "-Wall", "-Wextra"]

UI          = model.UI
SAMPLE      = model.SAMPLE
TAP_NAME    = "post_segments"
SEGMENTS    = 12
LEAD_BITS   = 8        # low bits that fill the model's last UI before the pattern


class AmiError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Library and parameters
# ------------------------------------------------------------------------------

def build(output=LIBRARY, source=SOURCE):
    """Shared library of the AMI model, compiled with g++."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([*COMPILE, "-o", str(output), str(source)], capture_output=True, text=True)
    if done.returncode != 0:
        raise AmiError(f"g++ failed on {source}:\n{done.stderr}")
    return output


def definitions(path=PARAMETERS):
    """Root name and reserved and model-specific parameters of the .ami file."""
    errors, _, root, _, reserved, specific = parse_ami_file_contents(Path(path).read_text())
    if errors:
        raise AmiError(f"{path}: {'; '.join(errors)}")
    if TAP_NAME not in specific:
        raise AmiError(f"{path} has no {TAP_NAME} parameter")
    return str(root), reserved, specific


def load(tap, impulse, library=LIBRARY, parameters=PARAMETERS, sample=SAMPLE, ui=UI):
    """AMI model initialised at a post tap on an impulse response, and its AMI_Init output."""
    library = Path(library)
    if not library.is_file():
        raise AmiError(f"no AMI library {library}; build it with make ami")
    root, reserved, _ = definitions(parameters)
    initializer = AMIModelInitializer({"root_name": root, TAP_NAME: tap}, info_params=reserved)
    initializer.sample_interval = sample
    initializer.bit_time = ui
    initializer.channel_response = [float(value) for value in impulse]

    # pyibisami drops the return code of AMI_Init, so a failure is read from
    # the message, which the model starts with "error" when it returns 0.
    ami = AMIModel(str(library))
    ami.initialize(initializer)
    message = (ami.msg or b"").decode(errors="replace")
    if not message or message.startswith("error"):
        raise AmiError(f"AMI_Init at {TAP_NAME} = {tap!r}: {message or 'no message'}")
    return ami, np.asarray(ami.initOut, dtype=float)


def fallback(library=LIBRARY, parameters=PARAMETERS):
    """Tap the library takes when the parameter string leaves the tap out."""
    library = Path(library)
    if not library.is_file():
        raise AmiError(f"no AMI library {library}; build it with make ami")
    root, reserved, _ = definitions(parameters)
    initializer = AMIModelInitializer({"root_name": root}, info_params=reserved)
    initializer.sample_interval = SAMPLE
    initializer.bit_time = UI
    initializer.channel_response = [0.0] * 16

    ami = AMIModel(str(library))
    ami.initialize(initializer)
    message = (ami.msg or b"").decode(errors="replace")
    found = re.match(rf"KAZEL Tx: (\d+) of {SEGMENTS} segments on the post-cursor \(default\)", message)
    if found is None:
        raise AmiError(f"AMI_Init with no {TAP_NAME} does not report its fallback: {message or 'no message'}")
    return int(found.group(1))


# ------------------------------------------------------------------------------
# Equalised lane
# ------------------------------------------------------------------------------

class Equalised:
    """Far-end wave of the analog edges driven by the AMI model's output levels.

    The analog lane holds the far-end responses of a full data rise and fall.
    Each change of the model's output between bits adds that fraction of the
    rise or fall, so k = 0 gives the analog lane's own waveform.
    """

    def __init__(self, analog, tap, library=LIBRARY):
        self.analog = analog
        self.tap = tap
        self.library = library

    def levels(self, bits, steps):
        """Model output level of every bit, and the settled low just before the first."""
        impulse = np.diff(self.analog.rise, prepend=0.0) / SAMPLE
        ami, _ = load(self.tap, impulse, self.library, ui=self.analog.ui)
        stimulus = np.repeat(np.concatenate([np.zeros(LEAD_BITS, dtype=int), bits]) - 0.5, steps)
        output, _, _ = ami.getWave(stimulus)
        if output.size != stimulus.size or not np.all(np.isfinite(output)):
            raise AmiError("AMI_GetWave returned a garbled wave")
        output = output.reshape(-1, steps)
        if np.max(np.ptp(output, axis=1)) > 1e-9:
            raise AmiError("the AMI output moves inside a bit")
        return output[LEAD_BITS:, 0], output[LEAD_BITS - 1, 0]

    def waveform(self, bits, ui=None):
        bits = measure.check_bits(bits)
        ui = self.analog.ui if ui is None else ui
        if not math.isclose(ui, self.analog.ui, rel_tol=1e-9):
            raise AmiError(f"the edges were characterised at {self.analog.ui * 1e9:g} ns a bit, not {ui * 1e9:g}")
        steps = int(round(ui / SAMPLE))
        levels, held = self.levels(bits, steps)

        # superposition from the de-emphasised low, -0.5 being the full low
        rise, fall = self.analog.rise, self.analog.fall
        length = rise.size
        count = bits.size * steps + length
        wave = np.full(count, self.analog.low + (held + 0.5) * rise[-1])
        previous = held
        for index, level in enumerate(levels):
            change = level - previous
            if change:
                response = change * rise if change > 0 else -change * fall
                first = index * steps
                wave[first:first + length] += response
                wave[first + length:] += response[-1]
            previous = level
        time = self.analog.start + np.arange(count) * SAMPLE
        return time, wave


# ------------------------------------------------------------------------------
# Comparison with the lane
# ------------------------------------------------------------------------------

def ami_eye(trained, table, result, library=LIBRARY):
    """Eye of the AMI model at the trained tap over the lane's compared bits."""
    if trained.channel is None:
        raise AmiError("the trained model keeps no channel transfer")
    frequencies, transfer = trained.channel

    # The analog edges are the tap-0 records, the buffer with no post
    # segments, because the AMI model applies the FFE itself and the edges of
    # the trained tap would apply it a second time.
    analog = model.lane_model(table, trained.pull_up, trained.pull_down, 0, frequencies, transfer)
    return lane.model_eye(Equalised(analog, trained.tap, library), result)


def eye_ratio(trained, table, result, library=LIBRARY):
    """AMI model eye height over the lane's, same pattern, bits and sampling rule."""
    height = result["eye"].height
    if not height > 0:
        raise measure.MeasurementError("the lane eye is closed, so the AMI model has no ratio to it")
    return ami_eye(trained, table, result, library).height / height
