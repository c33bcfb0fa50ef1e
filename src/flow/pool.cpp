// ----------------------------------------------------------------------------
// pool.cpp    Sessions of every cell on one pool of workers
// ----------------------------------------------------------------------------
#include "flow/pool.hpp"

#include <algorithm>
#include <atomic>
#include <numeric>
#include <thread>

namespace flowell::flow {

std::vector<size_t> longest_first(const std::vector<size_t>& sizes)
{
    std::vector<size_t> order(sizes.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return sizes[a] > sizes[b]; });
    return order;
}

void run_pool(int workers, const std::vector<size_t>& sizes, const std::function<void(size_t, int)>& run,
              const std::function<bool()>& stop)
{
    std::vector<size_t> order = longest_first(sizes);
    std::atomic<size_t> next{0};

    auto worker = [&](int index) {
        while (!stop()) {
            size_t k = next++;
            if (k >= order.size())
                return;
            run(order[k], index);
        }
    };

    int count = std::max(1, std::min<int>(workers, static_cast<int>(order.size())));
    std::vector<std::thread> threads;
    for (int i = 0; i < count; ++i)
        threads.emplace_back(worker, i);
    for (auto& thread : threads)
        thread.join();
}

}  // namespace flowell::flow
