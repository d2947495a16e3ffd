"""Writes monitor_decode.json, the known-answer cases of the monitor decoder"""
import json
from pathlib import Path


def sampled(instant):
    return [1 if (instant - k) % 32 < 16 else 0 for k in range(32)]


def run(first, last):
    return [1 if (k - first) % 32 <= (last - first) % 32 else 0 for k in range(32)]


def flipped(bits, *indices):
    bits = list(bits)
    for index in indices:
        bits[index] ^= 1
    return bits


CASES = [
    ("ideal 0.5 LSB", sampled(0.5), 0, 0),
    ("ideal 3.3 LSB", sampled(3.3), 0, 3),
    ("ideal 17.6 LSB", sampled(17.6), 0, 17),
    ("ideal 31.9 LSB", sampled(31.9), 0, 31),
    ("run 4 to 19", run(4, 19), 0, 19),
    ("complement of run 4 to 19", [1 - bit for bit in run(4, 19)], 0, 3),
    ("wrap-around run 28 to 11", run(28, 11), 0, 11),
    ("bubbles inside and outside the run", flipped(sampled(20.5), 12, 27), 0, 20),
    ("bubble next to the end drops the lone last one", flipped(run(2, 17), 16), 0, 16),
    ("short run of 12", run(10, 21), 0, 21),
    ("long run of 20", run(10, 29), 0, 29),
    ("zero 7 subtracted", sampled(10.2), 7, 10),
    ("zero 25 subtracted with wrap", sampled(3.7), 25, 3),
    ("garbled: two runs", [a | b for a, b in zip(run(0, 7), run(16, 23))], 0, None),
    ("garbled: all ones", [1] * 32, 0, None),
    ("garbled: all zeros", [0] * 32, 0, None),
    ("garbled: run of 8", run(3, 10), 0, None),
    ("garbled: run of 24", run(3, 26), 0, None),
]


def main():
    cases = [{"name": name, "bits": "".join(map(str, bits)), "zero": zero, "code": code,
              "reading": None if code is None else (code - zero) % 32} for name, bits, zero, code in CASES]
    data = {"source": "written by tests/cases/make_monitor_decode.py; bits[k] is arbiter k, k = 0 first",
            "cases": cases}
    path = Path(__file__).with_name("monitor_decode.json")
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(f"make_monitor_decode: wrote {len(cases)} cases to {path}")


if __name__ == "__main__":
    main()
