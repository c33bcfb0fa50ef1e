// ----------------------------------------------------------------------------
// session.cpp    One ngspice session of corner blocks
// ----------------------------------------------------------------------------
#include "spice/session.hpp"

#include <algorithm>
#include <chrono>

#include "common/error.hpp"
#include "spice/runner.hpp"

namespace flowell::spice {

namespace {

Fields merged(const Fields& base, const Fields& over)
{
    Fields fields = base;
    for (const auto& [key, value] : over)
        fields[key] = value;
    return fields;
}

std::vector<std::string> point_ids(const BlockPlan& block)
{
    std::vector<std::string> ids;
    for (const auto& point : block.points)
        ids.push_back(point.id);
    return ids;
}

// A signal to flowell, an error line or an unfinished log throws
void check_finished(const std::string& name, const RunResult& run, const Log& log)
{
    if (run.interrupt != 0)
        throw Interrupted(run.interrupt);
    if (!log.errors.empty())
        throw Error("session " + name + " failed, " + run.log_path.string() + " " + log.errors.front());
    if (!log.finished || run.exit_code != 0)
        throw Error("session " + name + " did not finish (exit code " + std::to_string(run.exit_code) + "), "
                    + run.log_path.string());
}

std::vector<Record> block_records(const BlockPlan& block, const BlockResult& result)
{
    std::vector<Record> records;
    for (const auto& point : block.points)
        records.push_back(result.points.at(point.id));
    return records;
}

// A block of a run that did not finish is complete only when a line of a
// later block, or the closing DONE line, follows its last line. The SERIES
// lines of a point come after its POINT line, so the cut may have taken some
// of the last point's series.
bool followed(const Log& log, const std::vector<std::string>& order, size_t position)
{
    int last = 0;
    for (const auto& record : log.records)
        if (record.block == order[position])
            last = std::max(last, record.last_line);
    if (last == 0)
        return false;
    if (log.done_line > last)
        return true;
    for (const auto& record : log.records)
        if (record.line > last && std::find(order.begin() + position + 1, order.end(), record.block) != order.end())
            return true;
    return false;
}

// Complete blocks of a run that did not finish, kept before the session fails
void keep_complete_blocks(const SessionPlan& plan, const std::vector<size_t>& missing,
                          const std::vector<std::string>& keys, const Log& log, const RunResult& run, Cache& cache)
{
    std::vector<std::string> order;
    for (size_t i : missing)
        order.push_back(plan.blocks[i].name);

    for (size_t position = 0; position < missing.size(); ++position) {
        const BlockPlan& block  = plan.blocks[missing[position]];
        BlockResult      result = check_block(block.name, point_ids(block), log.records);
        if (!result.ok() || !followed(log, order, position))
            continue;
        cache.store(keys[missing[position]], block_records(block, result));
        cache.log("cache: kept block " + block.name + " of session " + plan.name + " from "
                  + run.log_path.string() + ", a run that did not finish");
    }
}

}  // namespace

std::string SessionText::deck(const std::vector<size_t>& blocks_in_deck) const
{
    std::string text = preamble;
    for (size_t index : blocks_in_deck)
        text += blocks.at(index);
    return text + end;
}

size_t pool_size(const SessionPlan& plan)
{
    size_t points = 0;
    for (const auto& block : plan.blocks)
        points += block.points.size();
    return points * plan.point_weight;
}

SessionText render_session(const SessionPlan& plan)
{
    Template    deck = Template::load(plan.template_path);
    SessionText text;
    text.preamble = deck.render("title", plan.fields) + deck.render("preamble", plan.fields);
    for (const auto& block : plan.blocks) {
        Fields      block_fields = merged(plan.fields, block.fields);
        std::string body         = deck.render("block", block_fields);
        for (const auto& point : block.points)
            body += deck.render("point", merged(block_fields, point.fields));
        if (deck.has_part("block_end"))
            body += deck.render("block_end", block_fields);
        text.blocks.push_back(body);
    }
    text.end = deck.render("end", plan.fields);
    return text;
}

std::map<std::string, BlockResult> run_session(const SessionPlan& plan, Cache& cache, IncludeDigest& digest,
                                               const std::filesystem::path& run_folder,
                                               SessionStats& stats)
{
    auto        start   = std::chrono::steady_clock::now();
    SessionText text    = render_session(plan);
    std::string version = ngspice_version();
    std::string files   = digest.of_deck(text.preamble, run_folder);

    std::map<std::string, BlockResult> results;
    std::vector<std::string>           keys;
    std::vector<size_t>                missing;
    for (size_t i = 0; i < plan.blocks.size(); ++i) {
        const BlockPlan& block = plan.blocks[i];
        keys.push_back(Cache::key(text.blocks[i], text.preamble, version, files));
        if (auto records = cache.load(keys.back())) {
            BlockResult result = check_block(block.name, point_ids(block), *records);
            if (result.ok()) {
                results[block.name] = result;
                ++stats.blocks_cached;
                continue;
            }
        }
        missing.push_back(i);
    }

    if (!missing.empty()) {
        RunResult run   = run_ngspice(run_folder, plan.name + ".sp", text.deck(missing));
        Log       log   = parse_log(run.log);
        bool      whole = log.finished && run.exit_code == 0 && run.interrupt == 0;
        if (log.errors.empty() && !whole)
            keep_complete_blocks(plan, missing, keys, log, run, cache);
        check_finished(plan.name, run, log);

        if (log.load_seconds >= 0)
            stats.load_seconds += log.load_seconds;
        else
            ++stats.load_unknown;

        for (size_t i : missing) {
            const BlockPlan& block  = plan.blocks[i];
            BlockResult      result = check_block(block.name, point_ids(block), log.records);
            if (result.ok())
                cache.store(keys[i], block_records(block, result));
            results[block.name] = result;
            ++stats.blocks_simulated;
            stats.points_simulated += static_cast<int>(block.points.size());
        }
    }
    stats.seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return results;
}

Log run_uncached(const SessionPlan& plan, const std::filesystem::path& run_folder, std::string& log_path)
{
    SessionText         text = render_session(plan);
    std::vector<size_t> all(text.blocks.size());
    for (size_t k = 0; k < all.size(); ++k)
        all[k] = k;
    RunResult run = run_ngspice(run_folder, plan.name + ".sp", text.deck(all));
    log_path      = run.log_path.string();
    Log log       = parse_log(run.log);
    check_finished(plan.name, run, log);
    return log;
}

}  // namespace flowell::spice
