import numpy as np


def gaussian_fifth(time, sigma, amplitude=1.0):
    """Fifth derivative of a Gaussian, scaled so that its largest lobe is amplitude."""
    x = time / sigma
    shape = (x ** 5 - 10 * x ** 3 + 15 * x) * np.exp(-x ** 2 / 2)
    fine = np.linspace(-6, 6, 20001)
    peak = np.max(np.abs((fine ** 5 - 10 * fine ** 3 + 15 * fine) * np.exp(-fine ** 2 / 2)))
    return amplitude * shape / peak


def spectrum_shape_db(frequency, sigma):
    omega = 2 * np.pi * frequency
    return 100 * np.log10(omega) - 10 * (omega * sigma) ** 2 / np.log(10)


def bandwidth_10db(sigma):
    """The -10 dB band of the ideal pulse, found by bisection on its closed-form spectrum."""
    peak_frequency = np.sqrt(5) / (2 * np.pi * sigma)
    floor = spectrum_shape_db(peak_frequency, sigma) - 10

    def edge(low, high):
        rising = spectrum_shape_db(low, sigma) < floor
        for _ in range(200):
            middle = 0.5 * (low + high)
            if (spectrum_shape_db(middle, sigma) < floor) == rising:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    return edge(peak_frequency, 50 * peak_frequency) - edge(1e6, peak_frequency)


def below_1ghz_db(sigma):
    peak_frequency = np.sqrt(5) / (2 * np.pi * sigma)
    return float(spectrum_shape_db(peak_frequency, sigma) - spectrum_shape_db(1e9, sigma))


def write_wrdata(path, time, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        data = np.column_stack([time] + [columns[name] for name in columns])
        np.savetxt(handle, data, fmt="% .8e")
