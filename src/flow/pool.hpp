// ----------------------------------------------------------------------------
// pool.hpp    Sessions of every cell on one pool of workers
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>
#include <vector>

namespace flowell::flow {

// Task indices by size, the largest first; equal sizes keep their order
std::vector<size_t> longest_first(const std::vector<size_t>& sizes);

// Runs every task on at most `workers` threads, the largest first. A worker
// takes no further task once stop() is true. run(task, worker) must not throw.
void run_pool(int workers, const std::vector<size_t>& sizes, const std::function<void(size_t, int)>& run,
              const std::function<bool()>& stop);

}  // namespace flowell::flow
