"""Post-script of the stair bench: err_lsb over the 16 codes."""

from . import chain, schedule


def main():
    codes, samples = schedule.STAIR, schedule.STAIR_SAMPLES
    data = chain.load("stair")
    means = chain.held_means(data, codes, samples)
    error, line = chain.worst_error(codes, means)
    print(f"err_lsb = {error:.4f}")
    print(f"ripple_lsb = {chain.ripple_lsb(means, line):.4f}")
    for hold in range(2):
        print("* hold %d means (mV): %s" % (hold, " ".join(f"{1e3 * value:.3f}" for value in means[hold])))


if __name__ == "__main__":
    main()
