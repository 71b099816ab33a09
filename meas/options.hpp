#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace gopar::meas {

// Command line of the form --name value and bare --flag, every name known in
// advance. Numbers must parse whole, so "62.5ps" is rejected.
class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& valued, const std::set<std::string>& flags);

    bool has(const std::string& name) const;
    bool flag(const std::string& name) const;
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    long integer(const std::string& name) const;
    unsigned long hex(const std::string& name) const;
    std::vector<std::string> list(const std::string& name) const;

private:
    std::map<std::string, std::string> values_;
    std::set<std::string> flags_;
};

// A number that fills the whole text, finite, or an exception
double whole_number(const std::string& text);

// Lines of a text file with their numbers, leaving out blank lines and lines that begin with #
std::vector<std::pair<int, std::string>> data_lines(const std::string& path);

// Runs a tool's body and turns any exception into a message on stderr and exit status 1
int guarded_main(const char* tool, int (*body)(int, char**), int argc, char** argv);

}  // namespace gopar::meas
