// Loop rows of the fitted model
#include "analysis.hpp"
#include "noise.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

void print_extreme(const char* name, const char* unit, double value, const model::LockPoint& point)
{
    std::printf("%s_%s = %.4g\n", name, unit, value);
    std::printf("%s_n = %d\n", name, point.ratio);
    std::printf("%s_band = %d\n", name, point.band);
}

void print_die(const model::DieSweep& die)
{
    const model::Sweep& sweep = die.sweep;
    std::printf("%s_seed = %d\n", die.name.c_str(), die.seed);
    std::printf("%s_bandwidth_min_mhz = %.4g\n", die.name.c_str(), sweep.bandwidth.least / 1e6);
    std::printf("%s_bandwidth_max_mhz = %.4g\n", die.name.c_str(), sweep.bandwidth.greatest / 1e6);
    std::printf("%s_phase_margin_min_deg = %.4g\n", die.name.c_str(), sweep.phase_margin.least);
}

void write_spectra(const std::string& path, const model::PhaseNoise& noise)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error("cannot write " + path);
    file << "# Output phase noise at " << noise.carrier() / 1e9
         << " GHz by source, an estimate with the BSIM-CMG model's default flicker, dBc/Hz\n";
    file << "offset_hz";
    for (model::Source source : model::sources)
        file << ' ' << model::source_name(source);
    file << " total\n";

    // Write 50 points a decade from 10 kHz to half the reference
    const double from = model::integration_low;
    const double to = noise.loop().reference() / 2;
    const int steps = static_cast<int>(std::ceil(50 * std::log10(to / from)));
    char text[32];
    for (int i = 0; i <= steps; ++i) {
        const double offset = from * std::pow(to / from, static_cast<double>(i) / steps);
        std::snprintf(text, sizeof text, "%.6g", offset);
        file << text;
        for (model::Source source : model::sources) {
            std::snprintf(text, sizeof text, " %.3f", model::dbc_from_density(noise.output(source, offset)));
            file << text;
        }
        std::snprintf(text, sizeof text, " %.3f\n", model::dbc_from_density(noise.total(offset)));
        file << text;
    }
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

}

int main(int argc, char** argv)
{
    std::vector<std::string> tables;
    std::string spectra;
    bool understood = true;
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (argument == "--spectra" && i + 1 < argc)
            spectra = argv[++i];
        else if (argument.empty() || argument[0] == '-')
            understood = false;
        else
            tables.push_back(argument);
    }
    if (!understood || tables.empty() || tables.size() > 2 || (!spectra.empty() && tables.size() != 2)) {
        std::fprintf(stderr, "usage: model_rows PARAMS [NOISE] [--spectra FILE]\n");
        return 2;
    }

    try {
        const model::Parameters parameters = model::Parameters::read(tables[0], model::DieLines::required);
        model::NoiseTable table;
        if (tables.size() == 2)
            table = model::NoiseTable::read(tables[1]);

        // Sweep every lock point for the loop's extremes, at the nominal die and at each seed's
        const model::Sweep sweep = model::sweep_lock_points(parameters);
        std::fprintf(stderr, "model_rows: %d lock points for N of 13 to 26 within 0.20 to 0.50 V\n",
                     sweep.bandwidth.count);
        if (!sweep.ratios_without_band.empty()) {
            std::string missing;
            for (int ratio : sweep.ratios_without_band)
                missing += " " + std::to_string(ratio);
            throw std::runtime_error("no band reaches N =" + missing + " within 0.20 to 0.50 V");
        }
        const std::vector<model::DieSweep> dies = model::sweep_dies(parameters);
        const model::WorstDies worst = model::worst_dies(dies);
        const model::DieSweep* lowest = worst.lowest_bandwidth;
        const model::DieSweep* highest = worst.highest_bandwidth;
        const model::DieSweep* least_margin = worst.least_margin;
        print_extreme("bandwidth_min", "mhz", lowest->sweep.bandwidth.least / 1e6, lowest->sweep.bandwidth.at_least);
        std::printf("bandwidth_min_seed = %d\n", lowest->seed);
        print_extreme("bandwidth_max", "mhz", highest->sweep.bandwidth.greatest / 1e6,
                      highest->sweep.bandwidth.at_greatest);
        std::printf("bandwidth_max_seed = %d\n", highest->seed);
        print_extreme("phase_margin_min", "deg", least_margin->sweep.phase_margin.least,
                      least_margin->sweep.phase_margin.at_least);
        std::printf("phase_margin_min_seed = %d\n", least_margin->seed);
        for (const model::DieSweep& die : dies)
            print_die(die);
        std::printf("loop_gain_spread = %.4g\n", sweep.loop_gain_spread());
        std::printf("loop_gain_min_n = %d\n", sweep.loop_gain.at_least.ratio);
        std::printf("loop_gain_min_band = %d\n", sweep.loop_gain.at_least.band);
        std::printf("loop_gain_max_n = %d\n", sweep.loop_gain.at_greatest.ratio);
        std::printf("loop_gain_max_band = %d\n", sweep.loop_gain.at_greatest.band);
        std::printf("lock_points = %d\n", sweep.bandwidth.count);

        // Give the loop at 6.5 GHz in the band of the search
        const model::LockPoint target = model::lock_point(parameters, model::ratio_high, parameters.vco_band_for_target);
        const model::LinearLoop loop = model::linear_loop_at(parameters, target);
        std::printf("bandwidth_target_mhz = %.4g\n", loop.crossover() / 1e6);
        std::printf("phase_margin_target_deg = %.4g\n", loop.phase_margin());
        std::printf("phase_margin_target_undelayed_deg = %.4g\n", loop.phase_margin(false));
        std::printf("vco_gain_target_ghz_per_v = %.4g\n", target.gain / 1e9);
        std::printf("pump_current_target_ua = %.4g\n", target.current * 1e6);
        if (tables.size() < 2)
            return 0;

        // Integrate the noise table through the loop at the carrier
        const model::PhaseNoise noise = model::phase_noise_at_target(parameters, table);
        const model::JitterBrackets brackets = model::bracket_jitter(parameters, table);
        const model::JitterEstimate& jitter = brackets.estimate;
        const double band_top = noise.loop().reference() / 2;
        std::printf("jitter_ps = %.4g  # estimate from device noise and sensitivities, 10 kHz to %.4g MHz at %.4g GHz, "
                    "flicker from the BSIM-CMG model's default parameters because the kit's cards set none\n",
                    jitter.total * 1e12, band_top / 1e6, noise.carrier() / 1e9);
        for (model::Source source : model::sources)
            std::printf("jitter_%s_ps = %.4g  # estimate, %.1f %% of the variance\n", model::source_name(source),
                        jitter.of(source) * 1e12, 100 * jitter.share(source));

        // Bracket the estimate, with figures that gate nothing
        const model::SupplyNoise& supply = model::stated_supply_noise;
        std::printf("jitter_flicker_x10_ps = %.4g  # estimate, gates nothing, every device's default flicker ten times "
                    "larger in power (ring alone %.3g ps)\n",
                    brackets.flicker_x10.total * 1e12, brackets.flicker_x10.of(model::Source::ring) * 1e12);
        std::printf("jitter_supply_share_ps = %.4g  # estimate, gates nothing, white supply noise of %.0f nV/rtHz from "
                    "%.0f kHz to %.0f GHz on the ring's pushing of %.4g GHz/V, taken flat from its DC value, through "
                    "1/(1 + G) over 10 kHz to %.4g MHz (%.4g ps to %.0f GHz)\n",
                    brackets.supply_share * 1e12, supply.density * 1e9, supply.low / 1e3, supply.high / 1e9,
                    parameters.supply_pushing / 1e9, band_top / 1e6, brackets.supply_share_wide * 1e12,
                    supply.high / 1e9);
        std::printf("jitter_with_supply_ps = %.4g  # estimate, gates nothing, jitter_ps and the supply share in rss\n",
                    brackets.with_supply * 1e12);
        if (!spectra.empty())
            write_spectra(spectra, noise);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_rows: %s\n", error.what());
        return 1;
    }
    return 0;
}
