"""Detuned H1 and its HD3 at 3.0 MHz."""
import numpy as np

GM1, GM2, GM3, GM4 = 14.3e-6, 9.338e-6, 32.201e-6, 36.608e-6   # Table 4.1 after scaling, S
C = 1e-12
Q = 1.3


def h1(k: float, f: float, g: float) -> complex:
    """H1 of eq. 4.15 with node conductances G1 = G2 = g, every Gm and Gd scaled by k
    (Vc / Vc at Table 4.1), as a failed Vc search leaves them."""
    s = 2j * np.pi * f
    return (k * GM3 / C * s + k * k * GM1 * GM2 / C ** 2) / \
        (s * s + 2 * k * g / C * s + k * k * (g * g + GM2 * GM4) / C ** 2)


def main():
    p = GM2 * GM4
    g = np.sqrt(p / (4 * Q * Q - 1))            # Q = sqrt(G^2 + P) / (2 G)
    f0 = np.sqrt(g * g + p) / C / (2 * np.pi)   # fc at k = 1
    # gain at 3.0 MHz, tuned to fc = 3.0 MHz and left at fc = 2.0 MHz
    tuned = abs(h1(3e6 / f0, 3e6, g))
    detuned = abs(h1(2e6 / f0, 3e6, g))
    print(f"q = {Q}")
    print(f"gain_tuned = {tuned:.3f}")
    print(f"gain_fc2mhz = {detuned:.3f}")
    print(f"swing_ratio = {detuned / tuned:.3f}")
    # HD3 of a weak cubic scales with the square of the amplitude
    print(f"hd3_change_db = {40 * np.log10(detuned / tuned):.1f}")


if __name__ == "__main__":
    main()
