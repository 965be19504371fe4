# fescue-front channel model
