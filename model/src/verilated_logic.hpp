#pragma once

#include <cstdint>
#include <memory>

#include "logic.hpp"

namespace welsor {

// welsor_logic as built by Verilator; every eval copies the inputs in and the outputs back
class VerilatedLogic : public Logic {
public:
    // the seed of the initial values that --x-initial unique randomises
    explicit VerilatedLogic(uint32_t seed);
    ~VerilatedLogic() override;

    void eval() override;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}
