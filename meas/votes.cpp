#include "votes.hpp"

#include <stdexcept>

namespace gopar::meas {

Votes alexander_votes(const std::vector<int>& data, const std::vector<int>& edge)
{
    if (data.size() < 2)
        throw std::invalid_argument("votes need at least two data bits");
    if (edge.size() + 1 != data.size() && edge.size() != data.size())
        throw std::invalid_argument("votes need one edge between every two data bits");
    for (int b : data)
        if (b != 0 && b != 1)
            throw std::invalid_argument("data stream holds a value other than 0 or 1");
    for (int b : edge)
        if (b != 0 && b != 1)
            throw std::invalid_argument("edge stream holds a value other than 0 or 1");

    Votes votes{0, 0, 0};
    for (std::size_t i = 0; i + 1 < data.size(); ++i) {
        if (data[i] == data[i + 1])
            continue;
        ++votes.transitions;
        if (edge[i] == data[i])
            ++votes.early;
        else
            ++votes.late;
    }
    return votes;
}

double vote_imbalance(const Votes& votes)
{
    const std::size_t total = votes.early + votes.late;
    if (total == 0)
        throw std::runtime_error("no early or late vote, so the balance is undefined");
    const std::size_t difference = votes.early > votes.late ? votes.early - votes.late : votes.late - votes.early;
    return static_cast<double>(difference) / static_cast<double>(total);
}

}  // namespace gopar::meas
