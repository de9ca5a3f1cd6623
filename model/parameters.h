#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// PARAMETER FILE
// one key a line, "key value [value ...]", SI units, '#' comments; vco and pi repeat
class Parameters {
public:
    explicit Parameters(const std::string &path);

    const std::string &source() const { return path; }
    const std::string &corner() const { return corner_name; }
    bool has(const std::string &key) const { return table.count(key) > 0; }
    const std::vector<double> &values(const std::string &key, size_t count = 0) const;
    double value(const std::string &key) const { return values(key, 1)[0]; }
    const std::vector<std::vector<double>> &rows(const std::string &key, size_t count) const;

private:
    std::string path;
    std::string corner_name;
    std::map<std::string, std::vector<std::vector<double>>> table;
};
