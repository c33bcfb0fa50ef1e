// ----------------------------------------------------------------------------
// test_pool.cpp    Order of sessions on the worker pool
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <mutex>
#include <vector>

#include "flow/pool.hpp"

using flowell::flow::longest_first;
using flowell::flow::run_pool;

namespace {

// The order in which one worker starts the tasks
std::vector<size_t> started(const std::vector<size_t>& sizes, int workers = 1)
{
    std::vector<size_t> order;
    std::mutex          mutex;
    run_pool(workers, sizes,
             [&](size_t task, int) {
                 std::lock_guard<std::mutex> lock(mutex);
                 order.push_back(task);
             },
             [] { return false; });
    return order;
}

}  // namespace

TEST(Pool, LongerSecondSessionStartsFirst)
{
    EXPECT_EQ(started({624, 1872}), (std::vector<size_t>{1, 0}));
}

TEST(Pool, LongerFirstSessionStartsFirst)
{
    EXPECT_EQ(started({1872, 624}), (std::vector<size_t>{0, 1}));
}

TEST(Pool, MixedSizesStartLongestFirst)
{
    EXPECT_EQ(started({24, 936, 84, 1872, 936}), (std::vector<size_t>{3, 1, 4, 2, 0}));
    EXPECT_EQ(longest_first({24, 936, 84, 1872, 936}), (std::vector<size_t>{3, 1, 4, 2, 0}));
}

TEST(Pool, EveryTaskRunsOnceOnSeveralWorkers)
{
    std::vector<size_t> sizes(40);
    for (size_t k = 0; k < sizes.size(); ++k)
        sizes[k] = (k * 37) % 11;
    auto order = started(sizes, 3);
    ASSERT_EQ(order.size(), sizes.size());
    std::vector<int> runs(sizes.size(), 0);
    for (size_t task : order)
        ++runs[task];
    for (size_t k = 0; k < runs.size(); ++k)
        EXPECT_EQ(runs[k], 1) << "task " << k;
}

TEST(Pool, StopEndsTheRunBeforeTheNextTask)
{
    std::vector<size_t> order;
    size_t              limit = 2;
    run_pool(1, {5, 4, 3, 2, 1}, [&](size_t task, int) { order.push_back(task); },
             [&] { return order.size() >= limit; });
    EXPECT_EQ(order, (std::vector<size_t>{0, 1}));
}

TEST(Pool, NoTaskRunsNothing)
{
    EXPECT_TRUE(started({}, 2).empty());
}
