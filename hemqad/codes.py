"""Post-script of the codes bench: settled error, power, start-up and the sequencer around reset."""

from . import chain, schedule, startup


def main():
    codes, samples = schedule.CODES, schedule.CODES_SAMPLES
    data = chain.load("codes")
    means = chain.held_means(data, codes, samples)
    error, line = chain.worst_error(codes, means)
    folder = chain.run_folder()
    release = startup.release_time(folder / "run.sp")
    start = startup.start_us(data, means, line, release)
    peak = startup.filter_peak_v(startup.load_filter(folder))
    instants, levels = startup.sequencer_reads(startup.load_sequencer(folder), release)
    print(f"err_lsb = {error:.4f}")
    print(f"ripple_lsb = {chain.ripple_lsb(means, line):.4f}")
    print(f"power_mw = {chain.power_mw(data, codes, samples):.4f}")
    print(f"vg1_cm_v = {chain.virtual_ground_cm(data, codes, samples):.4f}")
    print(f"out_cm_v = {chain.output_common_mode(data, codes, samples):.4f}")
    print(f"start_us = {start:.3f}")
    print(f"filter_peak_v = {peak:.4f}")
    print(f"reset_s_high = {startup.reset_s_high(instants, levels, release)}")
    print(f"s_unknown = {startup.s_unknown(levels)}")
    for hold in range(2):
        print("* hold %d means (mV): %s" % (hold, " ".join(f"{1e3 * value:.3f}" for value in means[hold])))


if __name__ == "__main__":
    main()
