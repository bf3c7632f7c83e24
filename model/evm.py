# ----------------------------------------------------------------------------
# evm.py                     64-QAM OFDM test signal and its EVM
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from measure.table import MeasureError

from .stage import LOAD_OHMS

# ---------------------------------------------------------------- numerology
# 120 kHz subcarriers, 66 resource blocks of 12 (792 carriers, 95 MHz) in a
# 100 MHz channel. The 1024-point FFT of that spacing is oversampled by 4
# (4096 points, 491.52 MHz), so third-order regrowth up to 3 times the
# occupied width stays clear of aliasing. No cyclic prefix is sent, because
# the model filters the whole frame circularly and has no multipath.
SPACING = 120e3
CARRIERS = 792
FFT_SIZE = 4096
SYMBOLS = 14
SAMPLE_RATE = SPACING * FFT_SIZE
PAPR_DB = 10.0
PAPR_TOLERANCE_DB = 0.05
SEED = 28

# The equaliser's estimate is a moving average over 19 carriers. Each
# carrier's own estimate from 14 symbols would absorb 1/14 of the error power
# and read 0.3 dB low.
SMOOTHING_CARRIERS = 19


@dataclass
class Frame:
    """An OFDM frame: the complex envelope and the carriers that were sent."""

    envelope: np.ndarray
    carriers: np.ndarray


def occupied_bins():
    """FFT bins of the occupied carriers, contiguous around the carrier, in FFT order."""
    offsets = np.arange(CARRIERS) - CARRIERS // 2
    return np.mod(offsets, FFT_SIZE)


def frequency_offsets():
    return np.fft.fftfreq(FFT_SIZE * SYMBOLS, 1 / SAMPLE_RATE)


def qam64(rng, count):
    levels = np.arange(-7, 8, 2)
    points = rng.choice(levels, count) + 1j * rng.choice(levels, count)
    return points / np.sqrt(42)


def papr_db(envelope):
    power = np.abs(envelope) ** 2
    return float(10 * np.log10(power.max() / power.mean()))


def modulate(carriers):
    """Time envelope of the carrier values (symbols x CARRIERS)."""
    spectrum = np.zeros((carriers.shape[0], FFT_SIZE), complex)
    spectrum[:, occupied_bins()] = carriers
    return np.fft.ifft(spectrum, axis=1).reshape(-1) * np.sqrt(FFT_SIZE)


def demodulate(envelope):
    """Carrier values of a received envelope, the inverse of modulate."""
    if envelope.size != SYMBOLS * FFT_SIZE:
        raise MeasureError(f"the frame holds {envelope.size} samples, not {SYMBOLS * FFT_SIZE}")
    spectrum = np.fft.fft(envelope.reshape(SYMBOLS, FFT_SIZE), axis=1) / np.sqrt(FFT_SIZE)
    return spectrum[:, occupied_bins()]


def make_frame(papr_target_db=PAPR_DB, seed=SEED, iterations=60):
    """64-QAM frame held to a PAPR target by repeated clipping and filtering.

    Each pass clips the envelope's magnitude and then removes every bin
    outside the occupied carriers, which lets the peaks grow back a little.
    The clipping level follows the PAPR left after each pass, so the frame
    ends at the target. The carriers after the last pass are the sent
    symbols, so that EVM judges the driver and not the crest-factor
    reduction.
    """
    rng = np.random.default_rng(seed)
    carriers = qam64(rng, SYMBOLS * CARRIERS).reshape(SYMBOLS, CARRIERS)
    envelope = modulate(carriers)
    if papr_db(envelope) < papr_target_db:
        raise MeasureError("the unclipped frame is already below the PAPR target")

    clip_db = papr_target_db
    for _ in range(iterations):
        limit = np.sqrt(np.mean(np.abs(envelope) ** 2) * 10 ** (clip_db / 10))
        magnitude = np.abs(envelope)
        envelope = np.where(magnitude > limit, envelope * limit / np.maximum(magnitude, 1e-300), envelope)
        carriers = demodulate(envelope)
        envelope = modulate(carriers)
        excess = papr_db(envelope) - papr_target_db
        if abs(excess) <= PAPR_TOLERANCE_DB:
            return Frame(envelope, carriers)
        clip_db -= 0.7 * excess
    raise MeasureError(f"clipping and filtering did not reach {papr_target_db:g} dB PAPR")


def evm_db(received, sent):
    """EVM after the least-squares complex gain that maps the sent symbols onto the received ones."""
    received, sent = checked_symbols(received, sent)
    gain = np.vdot(sent, received) / np.vdot(sent, sent)
    error = received - gain * sent
    return float(10 * np.log10(np.sum(np.abs(error) ** 2) / np.sum(np.abs(gain * sent) ** 2)))


def checked_symbols(received, sent):
    received, sent = np.asarray(received), np.asarray(sent)
    if received.shape != sent.shape or received.size == 0 or not np.all(np.isfinite(received)):
        raise MeasureError("received symbols are missing or not finite")
    return received, sent


# ---------------------------------------------------------------- equalised EVM
def carrier_offsets_hz():
    """Frequency of every occupied carrier from the channel's centre."""
    return (np.arange(CARRIERS) - CARRIERS // 2) * SPACING


def channel_estimate(received, sent):
    """Least-squares gain of every carrier over the frame's symbols (symbols x carriers)."""
    received, sent = checked_symbols(received, sent)
    return np.sum(np.conj(sent) * received, axis=0) / np.sum(np.abs(sent) ** 2, axis=0)


def delay_s(channel):
    """Time offset of the received frame, from the phase slope of the channel across the carriers."""
    weight = np.abs(channel)
    phase = np.unwrap(np.angle(channel))
    slope = np.polyfit(carrier_offsets_hz(), phase, 1, w=weight)[0]
    return float(-slope / (2 * np.pi))


def smoothed(channel, width=SMOOTHING_CARRIERS):
    """Moving average of the channel across carriers, narrowed symmetrically at the band's edges."""
    channel = np.asarray(channel)
    half = width // 2
    total = np.concatenate([[0], np.cumsum(channel)])
    index = np.arange(len(channel))
    reach = np.minimum(half, np.minimum(index, len(channel) - 1 - index))
    return (total[index + reach + 1] - total[index - reach]) / (2 * reach + 1)


def equalised_symbols(received, sent):
    """Received symbols after timing alignment and a per-carrier zero-forcing equaliser estimated from the frame."""
    received, sent = checked_symbols(received, sent)
    if received.ndim != 2 or received.shape[1] != CARRIERS:
        raise MeasureError(f"equalised EVM needs symbols x {CARRIERS} carriers, not {received.shape}")
    delay = delay_s(channel_estimate(received, sent))
    aligned = received * np.exp(2j * np.pi * carrier_offsets_hz() * delay)
    channel = smoothed(channel_estimate(aligned, sent))
    if np.any(np.abs(channel) == 0):
        raise MeasureError("a carrier's channel estimate is zero")
    return aligned / channel


def equalised_evm_db(received, sent):
    """EVM after timing alignment and a per-carrier zero-forcing equaliser estimated from the frame."""
    error = equalised_symbols(received, sent) - sent
    return float(10 * np.log10(np.sum(np.abs(error) ** 2) / np.sum(np.abs(sent) ** 2)))


# ---------------------------------------------------------------- model EVM
def average_output_dbm(output):
    return float(10 * np.log10(np.mean(np.abs(output) ** 2) / (2 * LOAD_OHMS) / 1e-3))


def received_carriers(chain, frame, average_dbm, centre):
    """Demodulated carriers of the chain's output at an average output power."""
    response = chain.response(centre + frequency_offsets())
    unit = frame.envelope / np.sqrt(np.mean(np.abs(frame.envelope) ** 2))

    def excess(log_volts):
        return average_output_dbm(chain.envelope(unit * np.exp(log_volts), response)) - average_dbm

    log_volts = brentq(excess, np.log(1e-5), np.log(10.0), xtol=1e-6)
    return demodulate(chain.envelope(unit * np.exp(log_volts), response))


def model_evm_db(chain, frame, average_dbm, centre):
    """Equalised and single-gain EVM of the chain at an average output power."""
    received = received_carriers(chain, frame, average_dbm, centre)
    return equalised_evm_db(received, frame.carriers), evm_db(received, frame.carriers)
