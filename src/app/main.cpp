// ----------------------------------------------------------------------------
// main.cpp    flowell command line
// ----------------------------------------------------------------------------
#include <iostream>

#include <CLI/CLI.hpp>

#include "check/check.hpp"
#include "check/constraint.hpp"
#include "check/playback.hpp"
#include "check/range.hpp"
#include "common/files.hpp"
#include "flow/characterise.hpp"
#include "liberty/merge.hpp"
#include "spice/runner.hpp"

int main(int argc, char** argv)
{
    CLI::App app{"flowell: Liberty for sky130_fd_sc_hd lpflow cells under reverse body bias"};
    app.require_subcommand(1);

    flowell::flow::Options options;
    std::string            cell;
    auto add_common = [&](CLI::App* command, bool cell_required) {
        command->add_option("--config", options.config_path, "kit paths, cells and corners");
        command->add_option("--decks", options.decks_folder, "SPICE deck templates");
        command->add_option("--grids", options.grids_folder, "refined grids");
        auto* option = command->add_option("--cell", cell, "full cell name");
        if (cell_required)
            option->required();
    };

    auto* characterise = app.add_subcommand("characterise", "every configured cell, or one, at every corner");
    add_common(characterise, false);
    characterise->add_option("--out", options.out_folder, "folder of CORNER/CELL.lib");
    characterise->add_option("--run", options.run_folder, "run folders of the workers");
    characterise->add_option("--cache", options.cache_folder, "block cache (FLOWELL_CACHE)");
    characterise->add_option("--jobs", options.jobs, "ngspice workers")->check(CLI::PositiveNumber);

    auto* refine = app.add_subcommand("refine", "refine a cell's grid and write its record");
    add_common(refine, true);
    refine->add_option("--run", options.run_folder, "run folders of the workers");
    refine->add_option("--cache", options.cache_folder, "block cache (FLOWELL_CACHE)");
    refine->add_option("--jobs", options.jobs, "ngspice workers")->check(CLI::PositiveNumber);

    std::string kind = "timing";
    auto* deck = app.add_subcommand("deck", "print the deck of one session of a cell");
    add_common(deck, true);
    deck->add_option("--session", kind, "timing, input or leakage");
    std::string related_pin;
    deck->add_option("--arc", related_pin, "the related pin of the arc (default: the first arc's)");

    // options of the checks, with the folder of the written libraries where they read them
    auto add_check = [&](CLI::App* command, flowell::check::CheckOptions& check_options, bool reads_libraries) {
        command->add_option("--cell", cell, "full cell name")->required();
        command->add_option("--config", check_options.config_path, "kit paths, cells, corners and device ranges");
        command->add_option("--decks", check_options.decks_folder, "SPICE deck templates");
        if (reads_libraries)
            command->add_option("--lib", check_options.library_folder, "folder of CORNER/LIBRARY__CORNER.lib");
        command->add_option("--run", check_options.run_folder, "run folder");
    };

    flowell::check::CheckOptions check;
    std::string                  figure;
    auto* crosscheck = app.add_subcommand("crosscheck", "one-point check of a cell's written libraries");
    crosscheck->add_option("--figure", figure, "energy, leakage or constraint")->required()
        ->check(CLI::IsMember({"energy", "leakage", "constraint"}));
    add_check(crosscheck, check, true);

    flowell::check::CheckOptions ccs;
    ccs.run_folder = "build/run/check-ccs";
    auto* playback = app.add_subcommand("playback", "CCS playback and receiver capacitance of a cell's written libraries");
    add_check(playback, ccs, true);
    playback->add_option("--pending", ccs.pending_path, "the list of unmet figures");

    flowell::check::CheckOptions range;
    range.run_folder = "build/run/range";
    auto* devices = app.add_subcommand("range", "every device of a cell in every static state against its model's range");
    add_check(devices, range, false);

    std::vector<std::string> inputs;
    std::string              output;
    std::string              comment = "Merged by flowell merge from the cells' own libraries; do not edit.";
    auto* merge = app.add_subcommand("merge", "merge the cells' libraries of one corner");
    merge->add_option("--out", output, "merged library")->required();
    merge->add_option("--comment", comment, "the library's comment");
    merge->add_option("libraries", inputs, "the cells' libraries")->required();

    CLI11_PARSE(app, argc, argv);

    // subcommands that run ngspice
    if (characterise->parsed() || refine->parsed() || crosscheck->parsed() || playback->parsed()
        || devices->parsed())
        flowell::spice::install_interrupt_handlers();

    auto run = [&]() -> int {
        if (characterise->parsed())
            return flowell::flow::characterise(options, cell.empty() ? std::vector<std::string>{}
                                                                     : std::vector<std::string>{cell});
        if (refine->parsed())
            return flowell::flow::refine(options, cell);
        if (crosscheck->parsed()) {
            auto rows = figure == "energy"  ? flowell::check::energy_check(check, cell)
                        : figure == "leakage" ? flowell::check::leakage_check(check, cell)
                                              : flowell::check::constraint_check(check, cell);
            return flowell::check::print_rows(rows, std::cout) ? 0 : 1;
        }
        if (playback->parsed())
            return flowell::check::print_report(flowell::check::playback_check(ccs, cell), std::cout) ? 0 : 1;
        if (devices->parsed())
            return flowell::check::print_range(cell, flowell::check::range_check(range, cell), std::cout) ? 0 : 1;
        if (deck->parsed()) {
            std::cout << flowell::flow::session_deck(options, cell, kind, related_pin);
            return 0;
        }
        flowell::write_file_atomic(output, flowell::liberty::merge_libraries(inputs, comment));
        return 0;
    };

    // A failure that follows a signal is its consequence, so only the signal
    // is named
    int status = 1;
    try {
        status = run();
    } catch (const std::exception& error) {
        if (flowell::spice::interrupted() == 0)
            std::cerr << "flowell: " << error.what() << "\n";
    }
    if (int signal = flowell::spice::interrupted()) {
        std::cout << std::flush;
        std::cerr << "flowell: stopped by " << flowell::spice::signal_name(signal) << "\n";
        return 128 + signal;
    }
    return status;
}
